balance: ring pair at the 4 pF code, period ratio and supply change
* ----------------------------------------------------------------------------
* balance.sp  ring pair balance ratio, supply change and start-up
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring_pair.sp

* ---------------------------------------------------------------- parameters
.param vdd    = 1.8
.param csense = 4p

* ---------------------------------------------------------------- options
* Gear keeps the supply current from ringing between time points, and the
* tighter tolerance holds the period to a few ppm.
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- sources
* The bench moves the supply itself, and every logic level follows it.
vsup     vdd_ring  0  {vdd}
vstep    step_ctl  0  0
venable  en_ctl    0  pwl(0 0 2u 0 2.002u 1)
benable  en_src    0  v = v(vdd_ring) * v(en_ctl)
bstep    step_src  0  v = v(vdd_ring) * v(step_ctl)

* Logic levels reach the pair through kit buffers, as in the core.
ren      en_src    en_in    1k
rstep    step_src  step_in  1k
rhigh    vdd_ring  high_in  1k
rlow     0         low_in   1k
xen      en_in     0 0 vdd_ring vdd_ring  en_buf  sky130_fd_sc_hd__buf_2
xenb     en_buf    0 0 vdd_ring vdd_ring  en_b    sky130_fd_sc_hd__inv_2
xstep    step_in   0 0 vdd_ring vdd_ring  step    sky130_fd_sc_hd__buf_1
xhigh    high_in   0 0 vdd_ring vdd_ring  one     sky130_fd_sc_hd__buf_1
xlow     low_in    0 0 vdd_ring vdd_ring  zero    sky130_fd_sc_hd__buf_1

* Sensor behind 100 ohm of pad and wiring
rsense   sensor      sensor_cap  100
csense   sensor_cap  0           {csense}

* ---------------------------------------------------------------- DUT
* Code 15 puts 3.9 pF on the reference, and the step brings it to 4.2 pF.
xdut  en_buf en_b zero one one one one one zero zero step sensor pk_s pk_r vdd_ring 0  ring_pair

* Each ring output drives the phase detector's input buffer.
xload_s  pk_s  0 0 vdd_ring vdd_ring  load_s  sky130_fd_sc_hd__buf_2
xload_r  pk_r  0 0 vdd_ring vdd_ring  load_r  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- measures
* Periods are taken over eight cycles after the third peak. The ratio weighs the
* reference as the delta-sigma pass does at this code, 2/3 step off, 1/3 on.
* A ring counts as started only if its load swings 0.25 V or more between its
* second and third peaks, because a Schmitt trigger without hysteresis still
* toggles pk while its load chatters at mid-window.
.control
save v(pk_s) v(pk_r) v(sensor) v(xdut.ref)
set case = 0
foreach supply 0 1.6 1.95
  if $supply > 0
    alter vsup dc = $supply
  end
  alter vstep dc = 0
  tran 20n 400u
  meas tran up_s  when v(pk_s)=0.8 rise=1
  meas tran up_r  when v(pk_r)=0.8 rise=1
  meas tran s2    when v(pk_s)=0.8 rise=2
  meas tran r2    when v(pk_r)=0.8 rise=2
  meas tran s3    when v(pk_s)=0.8 rise=3
  meas tran r3    when v(pk_r)=0.8 rise=3
  meas tran swing_s  pp v(sensor)   from=$&s2 to=$&s3
  meas tran swing_r  pp v(xdut.ref) from=$&r2 to=$&r3
  meas tran s11   when v(pk_s)=0.8 rise=11
  meas tran r11   when v(pk_r)=0.8 rise=11
  let period_s = (s11 - s3) / 8
  let period_off = (r11 - r3) / 8
  let up = max(up_s, up_r) - 2u
  if swing_s < 0.25
    let up = 1
  end
  if swing_r < 0.25
    let up = 1
  end
  let third = 4000 * ((s3 - 2u) / (r3 - 2u) - period_s / period_off)
  set period_s = "$&period_s"
  set period_off = "$&period_off"
  set up = "$&up"
  set third = "$&third"
  alter vstep dc = 1
  tran 20n 400u
  meas tran r3    when v(pk_r)=0.8 rise=3
  meas tran r11   when v(pk_r)=0.8 rise=11
  let period_on = (r11 - r3) / 8
  let ratio = 100 * $period_s / ($period_off * 2 / 3 + period_on / 3)
  if $case = 0
    set ratio_nominal = "$&ratio"
    set startup = "$up"
    set sar_offset = "$third"
  end
  if $case = 1
    set ratio_low = "$&ratio"
  end
  if $case = 2
    set ratio_high = "$&ratio"
  end
  let case = $case + 1
  set case = "$&case"
  destroy all
end

let ratio_pct = $ratio_nominal
let psrr_pct = 100 * abs($ratio_high - $ratio_low) / $ratio_nominal
let startup_us = $startup * 1e6
let sar_offset_ff = $sar_offset
print ratio_pct psrr_pct startup_us sar_offset_ff
.endc

.end
