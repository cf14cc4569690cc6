balance: ring pair at the corner's 4.0 pF code, period ratio and supply change
* ----------------------------------------------------------------------------
* balance.sp  ring pair balance ratio, supply change and start-up
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring_pair.sp

* ---------------------------------------------------------------- parameters
.param vdd    = 1.8
.param csense = 4p

* drawn MIM sides in cap_dac, um
.param side_base = 27.235
.param side_unit = 8.795
.param side_step = 12.095
.param side_sar  = 6.175

* MIM values at the corner, ca (w + dw) (l + dw)
.param mim_ca = {sw_cap_mim_ca}
.param mim_dw = {sw_cap_mim_dw * 1e6}
.param cbase  = {mim_ca * (side_base + mim_dw) * (side_base + mim_dw)}
.param cunit  = {mim_ca * (side_unit + mim_dw) * (side_unit + mim_dw)}
.param cstep  = {mim_ca * (side_step + mim_dw) * (side_step + mim_dw)}
.param csar   = {mim_ca * (side_sar + mim_dw) * (side_sar + mim_dw)}

* The code is the one the SAR pass settles on, the largest with
* Cbase + code Cunit + Csar below the sensor, so f lies where the
* delta-sigma pass works (0.27 to 0.8 of a step).
.param code   = {min(31, max(0, floor((csense - cbase - csar) / cunit)))}
.param weight = {(csense - cbase - code * cunit) / cstep}
.param bit0   = {code - 2 * floor(code / 2)}
.param bit1   = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2   = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3   = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4   = {floor(code / 16)}

.csparam vdd    = {vdd}
.csparam csense = {csense}
.csparam code   = {code}
.csparam weight = {weight}

* ---------------------------------------------------------------- options
* Gear at reltol 1e-4 and 20 ns steps: trapezoidal integration moved the
* ratio at tt by 4.5e-4, reltol 1e-3 by 9e-4 and 50 ns steps by 3.5e-5,
* against runs at reltol 1e-5 or 10 ns steps, which agree within 1e-5.
* A 20 ns step still crosses a Schmitt trip now and then (one period 15 ns
* short at 1.95 V), so a ratio can move by up to 5e-4. Shorter steps, chgtol
* or trtol remove that at 1.5 to 14 times the run time.
.option method=gear reltol=1e-4

* The step-off transient ends at the fourth peak edge of both rings. The
* step-on transient is paused at the reference's second peak edge by the stop
* commands below, since autostop waits for every .meas and so for the sensor.
* Each pause reports these two .meas as failed, and no row reads them.
.option autostop
.meas tran last_s when v(pk_s)=0.8 rise=4
.meas tran last_r when v(pk_r)=0.8 rise=4

* ---------------------------------------------------------------- sources
* The bench moves the supply itself, and every logic level follows it.
vsup     vdd_ring   0  {vdd}
vstep    step_ctl   0  0
venable  en_ctl     0  pwl(0 0 2u 0 2.002u 1)
benable  en_src     0  v = v(vdd_ring) * v(en_ctl)
bstep    step_src   0  v = v(vdd_ring) * v(step_ctl)
bcode0   code0_src  0  v = v(vdd_ring) * {bit0}
bcode1   code1_src  0  v = v(vdd_ring) * {bit1}
bcode2   code2_src  0  v = v(vdd_ring) * {bit2}
bcode3   code3_src  0  v = v(vdd_ring) * {bit3}
bcode4   code4_src  0  v = v(vdd_ring) * {bit4}

* Logic levels reach the pair through kit buffers, as in the core.
ren      en_src     en_in     1k
rstep    step_src   step_in   1k
rcode0   code0_src  code0_in  1k
rcode1   code1_src  code1_in  1k
rcode2   code2_src  code2_in  1k
rcode3   code3_src  code3_in  1k
rcode4   code4_src  code4_in  1k
rhigh    vdd_ring   high_in   1k
rlow     0          low_in    1k
xen      en_in     0 0 vdd_ring vdd_ring  en_buf  sky130_fd_sc_hd__buf_2
xenb     en_buf    0 0 vdd_ring vdd_ring  en_b    sky130_fd_sc_hd__inv_2
xstep    step_in   0 0 vdd_ring vdd_ring  step    sky130_fd_sc_hd__buf_1
xcode0   code0_in  0 0 vdd_ring vdd_ring  code0   sky130_fd_sc_hd__buf_1
xcode1   code1_in  0 0 vdd_ring vdd_ring  code1   sky130_fd_sc_hd__buf_1
xcode2   code2_in  0 0 vdd_ring vdd_ring  code2   sky130_fd_sc_hd__buf_1
xcode3   code3_in  0 0 vdd_ring vdd_ring  code3   sky130_fd_sc_hd__buf_1
xcode4   code4_in  0 0 vdd_ring vdd_ring  code4   sky130_fd_sc_hd__buf_1
xhigh    high_in   0 0 vdd_ring vdd_ring  one     sky130_fd_sc_hd__buf_1
xlow     low_in    0 0 vdd_ring vdd_ring  zero    sky130_fd_sc_hd__buf_1

* Sensor behind 100 ohm of pad and wiring
rsense   sensor      sensor_cap  100
csense   sensor_cap  0           {csense}

* ---------------------------------------------------------------- DUT
xdut  en_buf en_b zero one code0 code1 code2 code3 code4 zero step step sensor pk_s pk_r vdd_ring 0  ring_pair

* Each ring output drives the phase detector's input buffer.
xload_s  pk_s  0 0 vdd_ring vdd_ring  load_s  sky130_fd_sc_hd__buf_2
xload_r  pk_r  0 0 vdd_ring vdd_ring  load_r  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- measures
* Periods are taken over the three cycles after the first peak, which already
* runs at its steady period, and the step-on period over the first of them.
* The ratio weighs the reference as the delta-sigma pass does, 1 - f with the
* step off and f with it on. Both rings run in the step-on transient too,
* because holding the sensor ring still moved the step-on period by 1.3e-4 at
* the fast corner. A ring counts as started only if its load swings 0.25 V or
* more between its second and third peaks, because a Schmitt trigger without
* hysteresis still toggles pk while its load chatters inside the window. A
* supply equal to the corner's own is not rerun.
.control
save v(pk_s) v(pk_r) v(sensor) v(xdut.ref)
set case = 0
foreach supply 0 1.6 1.95
  let rerun = 1
  if $supply > 0
    if abs($supply - vdd) < 1e-3
      let rerun = 0
      set ratio_now = "$ratio_nominal"
    else
      alter vsup dc = $supply
    end
  end

  if rerun > 0
    alter vstep dc = 0
    tran 20n 400u
    meas tran up_s     when v(pk_s)=0.8 rise=1
    meas tran up_r     when v(pk_r)=0.8 rise=1
    meas tran s2       when v(pk_s)=0.8 rise=2
    meas tran r2       when v(pk_r)=0.8 rise=2
    meas tran s3       when v(pk_s)=0.8 rise=3
    meas tran r3       when v(pk_r)=0.8 rise=3
    meas tran s4       when v(pk_s)=0.8 rise=4
    meas tran r4       when v(pk_r)=0.8 rise=4
    meas tran swing_s  pp v(sensor)   from=$&s2 to=$&s3
    meas tran swing_r  pp v(xdut.ref) from=$&r2 to=$&r3
    let period_s = (s4 - up_s) / 3
    let period_off = (r4 - up_r) / 3
    let up = max(up_s, up_r) - 2u
    if swing_s < 0.25
      let up = 1
    end
    if swing_r < 0.25
      let up = 1
    end
    let third = csense * 1e15 * ((s3 - 2u) / (r3 - 2u) - period_s / period_off)
    set period_s = "$&period_s"
    set period_off = "$&period_off"
    set up = "$&up"
    set third = "$&third"
    destroy all

    alter vstep dc = 1
    stop when v(pk_r) > 0.8
    tran 20n 400u
    delete all
    stop when v(pk_r) < 0.8
    resume
    delete all
    stop when v(pk_r) > 0.8
    resume
    delete all
    meas tran up_r     when v(pk_r)=0.8 rise=1
    meas tran r2       when v(pk_r)=0.8 rise=2
    let period_on = r2 - up_r
    let ratio = 100 * $period_s / ((1 - weight) * $period_off + weight * period_on)
    set ratio_now = "$&ratio"
    destroy all
  end

  if $case = 0
    set ratio_nominal = "$ratio_now"
    set startup = "$up"
    set sar_offset = "$third"
  end
  if $case = 1
    set ratio_low = "$ratio_now"
  end
  if $case = 2
    set ratio_high = "$ratio_now"
  end
  let case = $case + 1
  set case = "$&case"
end

let ratio_pct = $ratio_nominal
let psrr_pct = 100 * abs($ratio_high - $ratio_low) / $ratio_nominal
let startup_us = $startup * 1e6
let sar_offset_ff = $sar_offset
let balance_code = code
let step_weight = weight
print ratio_pct psrr_pct startup_us sar_offset_ff balance_code step_weight
quit
.endc

.end
