edges: phase detector driven by ring-like edges in both modes
* ----------------------------------------------------------------------------
* edges.sp  phase detector edge and decision bench
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/phase_detector.sp

* ---------------------------------------------------------------- parameters
* Times are binary fractions of a second, so that the pulse sources hit every
* edge's breakpoints. With decimal times ngspice now and then misses the end
* of an edge and steps across it in 10 ns, which no ring does and in which no
* flop keeps its order.
.param vdd        = 1.8
.param period     = {2**-16}   $ base period, 15.26 us
.param edge       = {2**-28}   $ 3.7 ns ring output edge
.param unit       = {2**-31}   $ 0.47 ns step of lead and walk
.param source_r   = 3k         $ ring output buffer at slow
.param start      = {2**-20}   $ en rises at 0.95 us
.param dsm_on     = 0
.param ring_r     = 1          $ reference period, in periods
.param ring_s     = 1          $ sensor period before its walk, in periods
.param first      = 1          $ first reference peak, in periods
.param lead       = 0          $ first sensor peak after it, in periods
.param lead_units = 0          $ and in units
.param walk       = 0          $ sensor period change, in periods
.param walk_units = 0          $ and in units
.param extra_peak = 1e6        $ sensor cycle followed by one extra peak
.param lost_peak  = 1e6        $ sensor cycle whose peak is removed
.param off        = 5.25       $ en falls, in periods

* ---------------------------------------------------------------- options
* Long time steps are where flops lose state, so this deck runs at twice the
* conversion's step ceiling and, having no code model, at trtol 7 where the
* conversion runs at 1.
.option method=gear klu
.param t_max = 40n
.csparam t_max = {t_max}

* ---------------------------------------------------------------- sources
.param first_r  = {first*period}
.param first_s  = {first_r + lead*period + lead_units*unit}
.param period_r = {ring_r*period}
.param period_s = {ring_s*period + walk*period + walk_units*unit}
.param high_r   = {period_r/8}   $ pk high time
.param high_s   = {period_s/8}
vtrain_r  train_r  0  pulse(0 1 {first_r} {edge} {edge} {high_r-edge} {period_r})
vtrain_s  train_s  0  pulse(0 1 {first_s} {edge} {edge} {high_s-edge} {period_s})

* An extra peak falls midway between two sensor peaks. A removed peak is
* masked from 1 us before its rising edge to 1 us after its falling edge.
.param extra_at = {first_s + (extra_peak - 0.5)*period_s}
.param lost_at  = {first_s + (lost_peak - 1)*period_s - 1u}
vextra    extra_s  0  pwl(0 0 {extra_at} 0 {extra_at+edge} 1 {extra_at+high_s} 1 {extra_at+high_s+edge} 0)
vmask     mask_s   0  pwl(0 1 {lost_at} 1 {lost_at+edge} 0 {lost_at+high_s+2u} 0 {lost_at+high_s+2u+edge} 1)

bdrive_r  drive_r  0  v = {vdd} * v(train_r)
bdrive_s  drive_s  0  v = {vdd} * (v(train_s) * v(mask_s) + v(extra_s))
rsource_r drive_r  pk_r  {source_r}
rsource_s drive_s  pk_s  {source_r}
cwire_r   pk_r     0     10f
cwire_s   pk_s     0     10f

* Logic levels reach the detector through kit buffers, as in the core.
vsupply   vdd_pd   0  {vdd}
venable   en_ctl   0  pwl(0 0 {start} 0 {start+edge} {vdd} {off*period} {vdd} {off*period+edge} 0)
vdsm      dsm_ctl  0  {vdd*dsm_on}
ren       en_ctl   en_in   1k
rdsm      dsm_ctl  dsm_in  1k
xen       en_in    0 0 vdd_pd vdd_pd  en    sky130_fd_sc_hd__buf_2
xenb      en       0 0 vdd_pd vdd_pd  en_b  sky130_fd_sc_hd__inv_2
xdsm      dsm_in   0 0 vdd_pd vdd_pd  dsm   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- DUT
xdut  pk_s pk_r en en_b dsm pd_q slip_r slip_s ring_clk ring_clk_r step step_s vdd_pd 0  phase_detector

* ---------------------------------------------------------------- loads
* The logic outputs go to the core's buffers. step and step_s each drive the
* minimum inverter at a cap_dac branch input, across the ring pair.
xload_pd    pd_q        0 0 vdd_pd vdd_pd  pd_q_buf        sky130_fd_sc_hd__buf_2
xload_sr    slip_r      0 0 vdd_pd vdd_pd  slip_r_buf      sky130_fd_sc_hd__buf_2
xload_ss    slip_s      0 0 vdd_pd vdd_pd  slip_s_buf      sky130_fd_sc_hd__buf_2
xload_clk   ring_clk    0 0 vdd_pd vdd_pd  ring_clk_buf    sky130_fd_sc_hd__buf_2
xload_clkr  ring_clk_r  0 0 vdd_pd vdd_pd  ring_clk_r_buf  sky130_fd_sc_hd__buf_2

xstep_n   step_b    step    0       0       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstep_p   step_b    step    vdd_pd  vdd_pd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsteps_n  steps_b   step_s  0       0       sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsteps_p  steps_b   step_s  vdd_pd  vdd_pd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
cwire_step    step     0  20f
cwire_steps   step_s   0  20f
cload_step    step_b   0  2f
cload_steps   steps_b  0  2f

* ---------------------------------------------------------------- runs
* Each run writes the inputs, the phase nets, every flop output and every
* output to edges_RUN.txt for benches/edges.py. Periods, leads and walks are
* given in base periods plus units of 0.47 ns, and the sensor peak k has the
* lead lead + (k - 1) * walk. The SAR trials run with dsm low. The MSB trials
* take the slow corner's periods of a 1.5 and a 6.5 pF sensor (14.1 and
* 43.6 us) against the code-16 reference with its offset (33.4 us), and
* their first peaks 1.21 periods after the release.
*
* run             dsm  reference  sensor    first    first lead  walk       en falls  sensor peaks
* sar_tie_ref     0    1          1         1        0           +4 units   3.5       3, third 3.7 ns late
* sar_tie_sensor  0    1          1         1        0           -4 units   3.5       3, third 3.7 ns early
* sar_ref         0    1          1         1        0           +32 units  3.5       3, third 30 ns late
* sar_sensor      0    1          1         1        0           -32 units  3.5       3, third 30 ns early
* sar_slip_r      0    1          1         1        +1.25       0          4.5       3, two reference peaks first
* sar_slip_s      0    1          1         2.25     -1.25       0          3.5       3, two sensor peaks first
* sar_msb_low     0    2.1875     0.921875  2.65625  -1.53125    0          3.5       3, 1.5 pF
* sar_msb_high    0    2.1875     2.859375  2.65625  +0.8125     0          9.75      3, 6.5 pF
* dsm_up          1    1          1         1.875    -0.875      +7/32      11.25     9, through zero
* dsm_down        1    1          1         1        +0.875      -7/32      8.25      9, through zero
* dsm_fine        1    1          1         1        -4 units    +1 unit    9.25      9, through zero
* extra_peak      1    1          1         1        +64 units   -32 units  6.25      6, extra after the 1st
* missing_peak    1    1          1         1        -64 units   +32 units  6.25      6, 2nd removed
.control
set wr_singlescale
set wr_vecnames
set dsm_list    = ( 0   0   0   0   0    0     0        0        1       1        1    1    1    )
set ring_r_list = ( 1   1   1   1   1    1     2.1875   2.1875   1       1        1    1    1    )
set ring_s_list = ( 1   1   1   1   1    1     0.921875 2.859375 1       1        1    1    1    )
set first_list  = ( 1   1   1   1   1    2.25  2.65625  2.65625  1.875   1        1    1    1    )
set lead_list   = ( 0   0   0   0   1.25 -1.25 -1.53125 0.8125   -0.875  0.875    0    0    0    )
set units_list  = ( 0   0   0   0   0    0     0        0        0       0        -4   64   -64  )
set walk_list   = ( 0   0   0   0   0    0     0        0        0.21875 -0.21875 0    0    0    )
set steps_list  = ( 4   -4  32  -32 0    0     0        0        0       0        1    -32  32   )
set extra_list  = ( 1e6 1e6 1e6 1e6 1e6  1e6   1e6      1e6      1e6     1e6      1e6  1    1e6  )
set lost_list   = ( 1e6 1e6 1e6 1e6 1e6  1e6   1e6      1e6      1e6     1e6      1e6  1e6  2    )
set off_list    = ( 3.5 3.5 3.5 3.5 4.5  3.5   3.5      9.75     11.25   8.25     9.25 6.25 6.25 )
set stop_list   = ( 56u 56u 56u 56u 71u  56u   56u      151u     174u    128u     144u 98u  98u  )
set index = 1
foreach run sar_tie_ref sar_tie_sensor sar_ref sar_sensor sar_slip_r sar_slip_s sar_msb_low sar_msb_high dsm_up dsm_down dsm_fine extra_peak missing_peak
  alterparam dsm_on     = $dsm_list[$index]
  alterparam ring_r     = $ring_r_list[$index]
  alterparam ring_s     = $ring_s_list[$index]
  alterparam first      = $first_list[$index]
  alterparam lead       = $lead_list[$index]
  alterparam lead_units = $units_list[$index]
  alterparam walk       = $walk_list[$index]
  alterparam walk_units = $steps_list[$index]
  alterparam extra_peak = $extra_list[$index]
  alterparam lost_peak  = $lost_list[$index]
  alterparam off        = $off_list[$index]
  reset
  tran 10n $stop_list[$index] 0 $&t_max

  let supply     = v(vdd_pd)
  let pk_s       = v(pk_s)
  let pk_r       = v(pk_r)
  let en         = v(en)
  let dsm        = v(dsm)
  let peak_s     = v(xdut.peak_s)
  let peak_r     = v(xdut.peak_r)
  let slow_s     = v(xdut.xphases_s.slow)
  let high_s     = v(xdut.high_s)
  let low_s      = v(xdut.low_s)
  let slow_r     = v(xdut.xphases_r.slow)
  let high_r     = v(xdut.high_r)
  let low_r      = v(xdut.low_r)
  let lead_r     = v(xdut.lead_r)
  let lead_s     = v(xdut.lead_s)
  let clear      = v(xdut.clear)
  let retime_r   = v(xdut.retime_r)
  let retime_s   = v(xdut.retime_s)
  let pd_q       = v(pd_q)
  let step       = v(step)
  let step_s     = v(step_s)
  let ring_clk   = v(ring_clk)
  let ring_clk_r = v(ring_clk_r)
  let slip_r     = v(slip_r)
  let slip_s     = v(slip_s)
  let keep_r     = v(xdut.keep_r)
  let keep_s     = v(xdut.keep_s)
  wrdata edges_{$run}.txt supply pk_s pk_r en dsm peak_s peak_r slow_s high_s low_s slow_r high_r low_r lead_r lead_s clear retime_r retime_s pd_q step step_s ring_clk ring_clk_r slip_r slip_s keep_r keep_s
  write edges_{$run}.raw supply pk_s pk_r en dsm peak_s peak_r slow_s high_s low_s slow_r high_r low_r lead_r lead_s clear retime_r retime_s pd_q step step_s ring_clk ring_clk_r slip_r slip_s keep_r keep_s
  echo "run $run written"

  let next = $index + 1
  set index = $&next
end
.endc

.end
