noise bench: conversion stage current noise at the switching points
* ----------------------------------------------------------------
* noise.sp  conversion stage noise at VH and VL
* ----------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/cco.sp

* ---------------------------------------------------------------- options
* KLU breaks .noise, so the sparse solver is asked for by name.
.option sparse method=gear reltol=1e-5

* ---------------------------------------------------------------- parameters
.param vdd   = 1.8
.param cload = 4.5p
.param vhigh = 0.6
.param vlow  = 0.2

* ---------------------------------------------------------------- sources
vsup   vdd    0 {vdd}
ven    en_in  0 pwl(0 0 2u 0 2.002u {vdd})
venb   enb_in 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
ren    en_in  en   1k
renb   enb_in en_b 1k
rsela  vdd    sel_a 1k
rselb  0      sel_b 1k

* ---------------------------------------------------------------- ring at the nominal load
* The ring runs first to find VH and VL at this corner, and both stages are then held there.
xring  en en_b sel_a sel_b load pair_b peak vdd 0 cco
cring  load   0 {cload}
cpeak  peak   0 5f

* ---------------------------------------------------------------- stage held at the peak (pfet charging)
* Each H source reads its ammeter at 1 V/A, so onoise_spectrum is the current noise in A/sqrt(Hz).
vcharge   gate_charge 0 dc 0 ac 1
xcharge   gate_charge vdd 0 0 vdd 0 node_charge 0 sense_charge vdd 0 cco_stage
vamcharge node_charge hold_charge 0
vhcharge  hold_charge 0 {vhigh}
hcharge   out_charge 0 vamcharge 1

* ---------------------------------------------------------------- stage held at the valley (nfet discharging)
vdischarge   gate_discharge 0 dc {vdd} ac 1
xdischarge   gate_discharge vdd 0 0 vdd 0 node_discharge 0 sense_discharge vdd 0 cco_stage
vamdischarge node_discharge hold_discharge 0
vhdischarge  hold_discharge 0 {vlow}
hdischarge   out_discharge 0 vamdischarge 1

* ---------------------------------------------------------------- control
.control

* switching points
save v(load) v(peak) v(en) v(vdd)
tran 10n 200u 0 100n
let vmid = 0.5 * v(vdd)[0]
meas tran tenable when v(en)=$&vmid rise=1
meas tran tpeak2 when v(peak)=$&vmid rise=2
meas tran tpeak3 when v(peak)=$&vmid rise=3
meas tran noise_vh max v(load) from=tpeak2 to=tpeak3
meas tran noise_vl min v(load) from=tpeak2 to=tpeak3
meas tran tpeak5 when v(peak)=$&vmid rise=5
let noise_period = (tpeak5 - tpeak2) / 3
let noise_cload = @cring[capacitance]
print noise_period noise_cload
set vh_value = "$&noise_vh"
set vl_value = "$&noise_vl"
set period_value = "$&noise_period"
set cload_value = "$&noise_cload"

* period at a slightly larger load, for dT/dC
* The same ring is rerun, because a second ring in the first run would move
* VH and VL. Vectors go with their plot, so the values are kept as strings.
let noise_cload_high = noise_cload + 200f
set cload_high_value = "$&noise_cload_high"
set vmid_value = "$&vmid"
alter cring = $cload_high_value
tran 10n 200u 0 100n
meas tran tpeakh2 when v(peak)=$vmid_value rise=2
meas tran tpeakh5 when v(peak)=$vmid_value rise=5
let noise_period_high = (tpeakh5 - tpeakh2) / 3
print noise_period_high
set period_high_value = "$&noise_period_high"
alter cring = $cload_value

* The tran save list would also starve op and noise, so it is cleared here.
delete all
save all

* bias at the switching points
alter vhcharge dc = $vh_value
alter vhdischarge dc = $vl_value
op
let noise_icharge = i(vamcharge)
let noise_idischarge = -i(vamdischarge)
print noise_icharge noise_idischarge
set icharge_value = "$&noise_icharge"
set idischarge_value = "$&noise_idischarge"

* spectra
noise v(out_charge) vcharge dec 10 0.1 100k
setplot previous
wrdata noise_charge.txt onoise_spectrum
noise v(out_discharge) vdischarge dec 10 0.1 100k
setplot previous
wrdata noise_discharge.txt onoise_spectrum

* bias file for the referral
echo "vh $vh_value" > noise_bias.txt
echo "vl $vl_value" >> noise_bias.txt
echo "icharge $icharge_value" >> noise_bias.txt
echo "idischarge $idischarge_value" >> noise_bias.txt
echo "cload $cload_value" >> noise_bias.txt
echo "period $period_value" >> noise_bias.txt
echo "cload_high $cload_high_value" >> noise_bias.txt
echo "period_high $period_high_value" >> noise_bias.txt
.endc

.end
