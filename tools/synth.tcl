# ----------------------------------------------------------------
# synth.tcl  riccap_ctrl to sky130_fd_sc_hd gates
# ----------------------------------------------------------------
#
# yosys -c tools/synth.tcl, from the repository root.
# NETLIST names the gate netlist, LIBERTY overrides the typical library.

yosys -import

proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

set pdk_root [setting PDK_ROOT ""]
set liberty  [setting LIBERTY \
    "$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]
set source   [setting RTL     "rtl/riccap_ctrl.sv"]
set netlist  [setting NETLIST "build/rtl/riccap_ctrl.v"]

foreach file [list $liberty $source] {
    if {![file readable $file]} {
        puts stderr "synth: cannot read $file"
        exit 1
    }
}
file mkdir [file dirname $netlist]

# ----------------------------------------------------------------
# Generic synthesis
# ----------------------------------------------------------------

read_liberty -lib $liberty
read_slang $source
synth -top riccap_ctrl -flatten

# ----------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------

# Power-gating and probe cells stay out of plain logic
set avoid {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe* sky130_fd_sc_hd__*_0} {
    lappend avoid -dont_use $pattern
}

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean

# ----------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------

check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty

select -assert-none t:\$*latch* t:\$_DLATCH*
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlc*

write_verilog -noattr -noexpr $netlist
