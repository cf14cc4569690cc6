# ----------------------------------------------------------------
# logic_power.tcl  riccap_ctrl power over one frame
# ----------------------------------------------------------------
#
# sta -no_init -no_splash -exit tools/logic_power.tcl, from the repository root.
# NETLIST is the gate netlist and VCD its gate-level frame dump.

proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

proc fail {message} {
    puts stderr "logic_power: $message"
    exit 1
}

set pdk_root [setting PDK_ROOT ""]
set liberty  [setting LIBERTY \
    "$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]
set netlist  [setting NETLIST   "build/rtl/riccap_ctrl.v"]
set vcd      [setting VCD       ""]
set scope    [setting VCD_SCOPE "riccap_cosim/ctrl"]

set clk_period  [expr {1.0e9 / 32768.0}]   ;# ns
set ring_period 14000.0                    ;# ns, 4.0 pF at the typical corner
set frame       10.0e-3                    ;# s

foreach file [list $liberty $netlist $vcd] {
    if {![file readable $file] || [file size $file] == 0} {
        fail "cannot read $file"
    }
}

# ----------------------------------------------------------------
# Design and clocks
# ----------------------------------------------------------------

if {[catch {
    read_liberty $liberty
    read_verilog $netlist
    link_design riccap_ctrl

    create_clock -name clk        -period $clk_period  [get_ports clk]
    create_clock -name ring_clk   -period $ring_period [get_ports ring_clk]
    create_clock -name ring_clk_r -period $ring_period [get_ports ring_clk_r]
    set_clock_groups -asynchronous -group clk -group ring_clk -group ring_clk_r
} message]} {
    fail $message
}

# ----------------------------------------------------------------
# Activity of the frame and power
# ----------------------------------------------------------------

if {[catch {
    read_vcd -scope $scope $vcd
    sta::redirect_string_begin
    report_activity_annotation
    set annotation [sta::redirect_string_end]
    report_power
    set result [sta::design_power [sta::cmd_scene]]
} message]} {
    fail $message
}

# Every pin must take its activity from the dump, none from defaults
if {![regexp {vcd\s+([0-9]+)} $annotation -> annotated] || $annotated == 0
    || [regexp {unannotated\s+[1-9]} $annotation]} {
    fail "$vcd does not cover $netlist under $scope: $annotation"
}

lassign $result internal switching leakage total
if {![string is double -strict $total] || $total <= 0.0} {
    fail "no power from $vcd"
}

puts [format "logic_leakage_uw = %.5f" [expr {$leakage * 1.0e6}]]
puts [format "logic_energy_nj = %.4f"  [expr {$total * $frame * 1.0e9}]]
puts [format "logic_power_uw = %.5f"   [expr {$total * 1.0e6}]]
