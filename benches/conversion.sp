conversion: one whole 10 ms frame of riccap, transistors with the logic in the loop
* ----------------------------------------------------------------------------
* conversion.sp  whole conversion in one frame, core and logic
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/riccap_core.sp

* ---------------------------------------------------------------- parameters
.param vdd       = 1.8
.param csense    = 4p
.param test_mode = 0
.param shorted   = 0
.param t_reset   = 40u
.param t_start   = 100u
.param frame     = 10m
.param t_clk     = {1 / 32768}
.param t_max     = 20n
.csparam t_start = {t_start}
.csparam frame   = {frame}
.csparam t_end   = {t_start + frame}
.csparam t_clk   = {t_clk}
.csparam t_max   = {t_max}
.csparam csense  = {csense}
.csparam test_mode = {test_mode}

* ---------------------------------------------------------------- options
* Every time step is held to t_max, because a longer step swallows a ring's
* turn-around and shortens its period by up to 15 % (doc/notes). Gear keeps
* the supply current from ringing. KLU took a quarter less time than the
* sparse solver for the same points.
.option method=gear klu

* ---------------------------------------------------------------- sources
vsup     vdd      0  {vdd}
vclk     clk_src  0  pulse(0 {vdd} {t_clk / 2} 20n 20n {t_clk / 2 - 20n} {t_clk})
vrst     rst_src  0  pwl(0 0 {t_reset} 0 {t_reset + 20n} {vdd})
vstart   start_src 0 pwl(0 0 {t_start} 0 {t_start + 20n} {vdd} {t_start + 3 * t_clk} {vdd} {t_start + 3 * t_clk + 20n} 0)
vtest    test_src 0  {test_mode * vdd}

* Each pin is driven through its source impedance, onto the pad's load.
rclk     clk_src    clk_pin    1k
rrst     rst_src    rst_pin    1k
rstart   start_src  start_pin  1k
rtest    test_src   test_pin   1k
cclk     clk_pin    0  50f
crst     rst_pin    0  50f
cstart   start_pin  0  50f
ctest    test_pin   0  50f

* Sensor behind 100 ohm of pad and wiring, or shorted to vss
rsense   sensor      sensor_cap  100
csense   sensor_cap  0           {csense}
rshort   sensor_cap  0           {shorted > 0.5 ? 1 : 1e15}

* ---------------------------------------------------------------- DUT
xcore  en sar dsm code0 code1 code2 code3 code4 test_sel pd_q slip_r slip_s ring_clk ring_clk_r sensor vdd 0  riccap_core

* ---------------------------------------------------------------- logic
* The gate netlist of riccap_ctrl runs in Icarus and dumps its activity for
* the power figure. Bridges switch at mid-rail so that no edge reads as x.
.model to_logic    adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model from_logic  dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model ctrl_logic  d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/riccap_cosim.vvp" "+vcd+frame.vcd"]

ain   [clk_pin rst_pin start_pin test_pin pd_q slip_r slip_s ring_clk ring_clk_r]
+     [d_clk d_rst_n d_start d_test d_pd_q d_slip_r d_slip_s d_ring_clk d_ring_clk_r]  to_logic
alogic [d_clk d_rst_n d_start d_test d_pd_q d_slip_r d_slip_s d_ring_clk d_ring_clk_r]
+      [d_en d_sar d_dsm d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_test_sel d_busy d_ready
+       d_code4 d_code3 d_code2 d_code1 d_code0 d_count7 d_count6 d_count5 d_count4
+       d_count3 d_count2 d_count1 d_count0 d_range d_fault d_bitstream d_bit_clk]  ctrl_logic
aout  [d_en d_sar d_dsm d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_test_sel]
+     [en sar dsm code4 code3 code2 code1 code0 test_sel]  from_logic

* Results, read by the measures only
aresult [d_busy d_ready d_code4 d_code3 d_code2 d_code1 d_code0 d_count7 d_count6 d_count5
+        d_count4 d_count3 d_count2 d_count1 d_count0 d_range d_fault]
+       [busy ready out4 out3 out2 out1 out0 count7 count6 count5 count4 count3 count2
+        count1 count0 range fault]  from_logic

* ---------------------------------------------------------------- measures
* The run stops when ready rises, which stops the rings in the same clk
* edge. The rest of the frame is idle, so its charge is taken as the supply
* current of the last clk period before start, in the same idle state, times
* the time left. A frame whose ready never rises runs to its end.
.control
save v(vdd) v(ready) v(fault) v(range) v(busy) i(vsup) v(out0) v(out1) v(out2) v(out3) v(out4)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(en) v(sar) v(dsm) v(pd_q) v(slip_r) v(slip_s) v(ring_clk) v(ring_clk_r)
+ v(xcore.pk_s) v(xcore.pk_r) v(xcore.step) v(xcore.step_s) v(sensor) v(xcore.xpair.ref)
stop when v(ready) > 0.9
tran 1u $&t_end 0 $&t_max
let t_stop = time[length(time) - 1]
let t_idle = t_start - t_clk
meas tran charge_run   integ i(vsup) from=$&t_start to=$&t_stop
meas tran charge_idle  integ i(vsup) from=$&t_idle  to=$&t_start
meas tran supply_v     find v(vdd) at=$&t_start
meas tran t_ready      when v(ready)=0.8 rise=1
let last = length(v(ready)) - 1
let ready = v(ready)[last] gt 0.8
let fault = v(fault)[last] gt 0.8
let range_flag = v(range)[last] gt 0.8
let code = 0
let count = 0
let weight = 1
foreach bit 0 1 2 3 4
  let code = code + weight * (v(out$bit)[last] gt 0.8)
  let weight = weight * 2
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let count = count + weight * (v(count$bit)[last] gt 0.8)
  let weight = weight * 2
end
let charge_c = -(charge_run + charge_idle / t_clk * (t_end - t_stop))
write conversion.raw
print ready
print fault
print range_flag
print code
print count
print charge_c
print t_start
print t_stop
print csense
print test_mode
.endc

.end
