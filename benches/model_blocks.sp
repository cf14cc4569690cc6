model blocks: ring pair periods, start and duty at the corner
* ----------------------------------------------------------------------------
* model_blocks.sp  ring pair figures for the real-number model
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
* The model bench runs this deck with the corner's header and netlist.
.include $SIGNOFF_HEADER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $SIGNOFF_NETLIST

* ---------------------------------------------------------------- parameters
* drawn MIM sides in cap_dac, um
.param side_base = 27.235
.param side_unit = 8.795
.param side_sar  = 6.175

* MIM values at the corner, ca (w + dw) (l + dw)
.param mim_ca = {sw_cap_mim_ca}
.param mim_dw = {sw_cap_mim_dw * 1e6}
.param cbase  = {mim_ca * (side_base + mim_dw) * (side_base + mim_dw)}
.param cunit  = {mim_ca * (side_unit + mim_dw) * (side_unit + mim_dw)}
.param csar   = {mim_ca * (side_sar + mim_dw) * (side_sar + mim_dw)}

.csparam vdd   = {vdd}
.csparam vmid  = {vdd / 2}
.csparam cbase = {cbase}
.csparam cunit = {cunit}
.csparam csar  = {csar}

* ---------------------------------------------------------------- options
* As in the balance bench: Gear at reltol 1e-4 and a 20 ns step ceiling,
* since longer steps skip part of every turn-around and shorten the period.
.option method=gear reltol=1e-4

* Each transient ends at the fourth peak edge of both rings.
.option autostop
.meas tran last_s when v(pk_s)={vdd / 2} rise=4
.meas tran last_r when v(pk_r)={vdd / 2} rise=4

* ---------------------------------------------------------------- sources
vsup     vdd_ring   0  {vdd}
venable  en_ctl     0  pwl(0 0 2u 0 2.002u 1)
vstep    step_ctl   0  0
vcode0   code0_ctl  0  0
vcode1   code1_ctl  0  0
vcode2   code2_ctl  0  0
vcode3   code3_ctl  0  0
vcode4   code4_ctl  0  0
benable  en_src     0  v = v(vdd_ring) * v(en_ctl)
bstep    step_src   0  v = v(vdd_ring) * v(step_ctl)
bcode0   code0_src  0  v = v(vdd_ring) * v(code0_ctl)
bcode1   code1_src  0  v = v(vdd_ring) * v(code1_ctl)
bcode2   code2_src  0  v = v(vdd_ring) * v(code2_ctl)
bcode3   code3_src  0  v = v(vdd_ring) * v(code3_ctl)
bcode4   code4_src  0  v = v(vdd_ring) * v(code4_ctl)

* kit buffers, as in the core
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

* sensor behind 100 ohm of pad and wiring
rsense   sensor      sensor_cap  100
csense   sensor_cap  0           4p

* ---------------------------------------------------------------- DUT
xdut  en_buf en_b zero one code0 code1 code2 code3 code4 zero step step sensor pk_s pk_r vdd_ring 0  ring_pair

* phase detector input buffers as loads
xload_s  pk_s  0 0 vdd_ring vdd_ring  load_s  sky130_fd_sc_hd__buf_2
xload_r  pk_r  0 0 vdd_ring vdd_ring  load_r  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- measures
* Cases 1 to 3 take the sensor at 1.5, 4.0 and 6.5 pF with the array at the
* code that the SAR pass settles on for that sensor, so that the replica
* branches load the sensor node as they would at balance. Case 4 repeats
* case 2 with the step on. Periods are taken over the three cycles after the
* first peak, start from en_buf to the first peak, and duty from the second
* peak edge to the valley edge after it.
*
* Where 6.5 pF lies above code 31 (fast), case 3 takes the sensor to the
* middle of code 31's window instead, so that both rings' fits span the same
* loads. With the sensor fitted to 6.5 pF, the model read up to 16 fF high
* near the top of the range at fast.
.control
set numdgt = 10
save v(pk_s) v(pk_r) v(en_buf)
set case = 1
foreach load 1.5e-12 4e-12 6.5e-12 4e-12
  let cload = $load
  if cload > cbase + csar + 31.5 * cunit
    let cload = cbase + csar + 31.5 * cunit
  end
  alter csense = $&cload
  let code = floor((cload - cbase - csar) / cunit)
  if code < 0
    let code = 0
  end
  if code > 31
    let code = 31
  end
  let step = 0
  if $case = 4
    let step = 1
  end
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  alter vstep dc = $&step

  tran 20n 400u
  meas tran enable   when v(en_buf)=$&vmid rise=1
  meas tran up_s     when v(pk_s)=$&vmid rise=1
  meas tran up_r     when v(pk_r)=$&vmid rise=1
  meas tran s2       when v(pk_s)=$&vmid rise=2
  meas tran r2       when v(pk_r)=$&vmid rise=2
  meas tran s4       when v(pk_s)=$&vmid rise=4
  meas tran r4       when v(pk_r)=$&vmid rise=4
  meas tran valley_s when v(pk_s)=$&vmid fall=1 td=$&s2
  meas tran valley_r when v(pk_r)=$&vmid fall=1 td=$&r2

  let block_case = $case
  let sensor_load_pf = cload * 1e12
  let array_code = code
  let step_on = step
  let sensor_period_ns = (s4 - up_s) / 3 * 1e9
  let ref_period_ns = (r4 - up_r) / 3 * 1e9
  let sensor_start_periods = (up_s - enable) / (sensor_period_ns * 1e-9)
  let ref_start_periods = (up_r - enable) / (ref_period_ns * 1e-9)
  let sensor_duty = (valley_s - s2) / (sensor_period_ns * 1e-9)
  let ref_duty = (valley_r - r2) / (ref_period_ns * 1e-9)
  print block_case sensor_load_pf array_code step_on sensor_period_ns ref_period_ns
  print sensor_start_periods ref_start_periods sensor_duty ref_duty
  destroy all

  let case = $case + 1
  set case = "$&case"
end
quit
.endc

.end
