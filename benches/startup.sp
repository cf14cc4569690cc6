startup: ring pair at the corner's 4.0 pF code, enable to full-swing peaks
* ----------------------------------------------------------------------------
* startup.sp  ring pair start-up time from enable
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring_pair.sp

* ---------------------------------------------------------------- parameters
.param vdd      = 1.8
.param csense   = 4p
.param t_enable = 2u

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

* SAR code for the sensor, step off
.param code   = {min(31, max(0, floor((csense - cbase - csar) / cunit)))}
.param bit0   = {code - 2 * floor(code / 2)}
.param bit1   = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2   = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3   = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4   = {floor(code / 16)}

.csparam t_enable = {t_enable}

* ---------------------------------------------------------------- options
* The transient ends at the third peak edge of both rings, or at 200 us if
* a ring never makes three.
.option autostop
.meas tran last_s when v(pk_s)=0.8 rise=3
.meas tran last_r when v(pk_r)=0.8 rise=3

* ---------------------------------------------------------------- sources
vsup     vdd_ring   0  {vdd}
venable  en_ctl     0  pwl(0 0 {t_enable} 0 {t_enable + 2n} 1)
benable  en_src     0  v = v(vdd_ring) * v(en_ctl)
bcode0   code0_src  0  v = v(vdd_ring) * {bit0}
bcode1   code1_src  0  v = v(vdd_ring) * {bit1}
bcode2   code2_src  0  v = v(vdd_ring) * {bit2}
bcode3   code3_src  0  v = v(vdd_ring) * {bit3}
bcode4   code4_src  0  v = v(vdd_ring) * {bit4}

* logic levels through kit buffers
ren      en_src     en_in     1k
rcode0   code0_src  code0_in  1k
rcode1   code1_src  code1_in  1k
rcode2   code2_src  code2_in  1k
rcode3   code3_src  code3_in  1k
rcode4   code4_src  code4_in  1k
rhigh    vdd_ring   high_in   1k
rlow     0          low_in    1k
xen      en_in     0 0 vdd_ring vdd_ring  en_buf  sky130_fd_sc_hd__buf_2
xenb     en_buf    0 0 vdd_ring vdd_ring  en_b    sky130_fd_sc_hd__inv_2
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
xdut  en_buf en_b zero one code0 code1 code2 code3 code4 zero zero zero sensor pk_s pk_r vdd_ring 0  ring_pair

* phase detector input buffers
xload_s  pk_s  0 0 vdd_ring vdd_ring  load_s  sky130_fd_sc_hd__buf_2
xload_r  pk_r  0 0 vdd_ring vdd_ring  load_r  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- measures
* A ring counts as started only if its load swings 0.25 V or more between its
* second and third peaks, because a Schmitt trigger without hysteresis still
* toggles pk while its load chatters inside the window. Default tolerances and
* 50 ns steps put the start-up within 0.04 us of a run at reltol 1e-4 and
* 20 ns steps.
.control
save v(pk_s) v(pk_r) v(sensor) v(xdut.ref)
tran 50n 200u
meas tran up_s     when v(pk_s)=0.8 rise=1
meas tran up_r     when v(pk_r)=0.8 rise=1
meas tran s2       when v(pk_s)=0.8 rise=2
meas tran r2       when v(pk_r)=0.8 rise=2
meas tran s3       when v(pk_s)=0.8 rise=3
meas tran r3       when v(pk_r)=0.8 rise=3
meas tran swing_s  pp v(sensor)   from=$&s2 to=$&s3
meas tran swing_r  pp v(xdut.ref) from=$&r2 to=$&r3
let up = max(up_s, up_r) - t_enable
if swing_s < 0.25
  let up = 1e-3
end
if swing_r < 0.25
  let up = 1e-3
end
let startup_us = up * 1e6
print startup_us
quit
.endc

.end
