restart: ring pair at 6.5 pF and code 31, stopped at a peak, residue after one clk period low
* ----------------------------------------------------------------------------
* restart.sp  load and plate residue after a peak stop
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring_pair.sp

* ---------------------------------------------------------------- parameters
.param vdd      = 1.8
.param csense   = 6.5p
.param t_enable = 2u
.param t_clk    = {1 / 32768}

.csparam vdd      = {vdd}
.csparam t_enable = {t_enable}
.csparam t_clk    = {t_clk}

* ---------------------------------------------------------------- options
* Gear, because trapezoidal integration left en and pk ringing by 3 mV from
* step to step for hundreds of ns after the stop.
.option method=gear

* ---------------------------------------------------------------- sources
vsup     vdd_ring   0  {vdd}
venable  en_ctl     0  pwl(0 0 {t_enable} 0 {t_enable + 2n} 1)
benable  en_src     0  v = v(vdd_ring) * v(en_ctl)

* logic levels through kit buffers
ren      en_src     en_in     1k
rhigh    vdd_ring   high_in   1k
rlow     0          low_in    1k
xen      en_in     0 0 vdd_ring vdd_ring  en_buf  sky130_fd_sc_hd__buf_2
xenb     en_buf    0 0 vdd_ring vdd_ring  en_b    sky130_fd_sc_hd__inv_2
xhigh    high_in   0 0 vdd_ring vdd_ring  one     sky130_fd_sc_hd__buf_1
xlow     low_in    0 0 vdd_ring vdd_ring  zero    sky130_fd_sc_hd__buf_1

* Sensor behind 100 ohm of pad and wiring
rsense   sensor      sensor_cap  100
csense   sensor_cap  0           {csense}

* ---------------------------------------------------------------- DUT
* code 31 and the SAR offset on, step off, as in a SAR trial
xdut  en_buf en_b zero one one one one one one one zero zero sensor pk_s pk_r vdd_ring 0  ring_pair

* phase detector input buffers
xload_s  pk_s  0 0 vdd_ring vdd_ring  load_s  sky130_fd_sc_hd__buf_2
xload_r  pk_r  0 0 vdd_ring vdd_ring  load_r  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- measures
* Each transient is paused at one ring's first peak edge, with its load at
* the top of its swing. The enable pwl then gets a falling edge 1 ns later,
* and the run resumes until en at the pair has been low for one clk period.
* Residues are magnitudes, so a node pulled below vss counts too. A ring
* that never peaks leaves its peak measure failed, which voids the run.
.control
set nodes = ( sensor sensor_cap xdut.ref xdut.test_plate xdut.spare_plate
+ xdut.xdac.plate0 xdut.xdac.plate1 xdut.xdac.plate2 xdut.xdac.plate3
+ xdut.xdac.plate4 xdut.xdac.plate_sar xdut.xdac.plate_step
+ xdut.xreplica.plate0 xdut.xreplica.plate1 xdut.xreplica.plate2
+ xdut.xreplica.plate3 xdut.xreplica.plate4 xdut.xreplica.plate_sar
+ xdut.xreplica.plate_step
+ xdut.xreplica_test.plate0 xdut.xreplica_test.plate1
+ xdut.xreplica_test.plate2 xdut.xreplica_test.plate3
+ xdut.xreplica_test.plate4 xdut.xreplica_test.plate_sar
+ xdut.xreplica_test.plate_step )
save v(pk_s) v(pk_r) v(en_buf)
foreach node $nodes
  save v($node)
end

let en_half = vdd / 2
let en_up = t_enable + 2n
set en_half = "$&en_half"
set en_rise = "0 0 $&t_enable 0 $&en_up 1"
set period = "$&t_clk"
set worst = -1
set worst_node = none
set case = 0
foreach ring s r
  alter @venable[pwl] = [ $en_rise ]
  stop when v(pk_$ring) > 0.8
  tran 20n 150u
  delete all

  let t_pause = time[length(time) - 1]
  let t_off = t_pause + 1n
  let t_low = t_pause + 3n
  let t_end = t_pause + $period + 100n
  alter @venable[pwl] = [ $en_rise $&t_off 1 $&t_low 0 ]
  stop when time > $&t_end
  resume
  delete all

  meas tran t_peak  when v(pk_$ring)=0.8 rise=1
  meas tran t_en    when v(en_buf)=$en_half fall=1
  let t_check = t_en + $period
  let ring_mv = -1
  foreach node $nodes
    meas tran residue find v($node) at=$&t_check
    let left_mv = abs(residue) * 1e3
    if left_mv > ring_mv
      let ring_mv = left_mv
      set ring_node = $node
    end
  end
  if ring_mv > $worst
    set worst = "$&ring_mv"
    set worst_node = $ring_node
  end

  let peak_us = t_peak * 1e6
  let en_us = t_en * 1e6
  let lag_ns = (t_en - t_peak) * 1e9
  if $case = 0
    set sensor_mv = "$&ring_mv"
    set sensor_node = $ring_node
    set sensor_peak = "$&peak_us"
    set sensor_en = "$&en_us"
    set sensor_lag = "$&lag_ns"
  else
    set reference_mv = "$&ring_mv"
    set reference_node = $ring_node
    set reference_peak = "$&peak_us"
    set reference_en = "$&en_us"
    set reference_lag = "$&lag_ns"
  end
  destroy all
  set case = 1
end

let restart_residue_mv = $worst
let residue_sensor_mv = $sensor_mv
let residue_reference_mv = $reference_mv
let peak_sensor_us = $sensor_peak
let en_off_sensor_us = $sensor_en
let lag_sensor_ns = $sensor_lag
let peak_reference_us = $reference_peak
let en_off_reference_us = $reference_en
let lag_reference_ns = $reference_lag
print restart_residue_mv residue_sensor_mv residue_reference_mv
print peak_sensor_us en_off_sensor_us lag_sensor_ns
print peak_reference_us en_off_reference_us lag_reference_ns
echo "residue node: $worst_node, sensor stop $sensor_node, reference stop $reference_node"
quit
.endc

.end
