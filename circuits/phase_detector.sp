* ----------------------------------------------------------------------------
* phase_detector.sp  ring comparison, step retiming and slip detection
* ----------------------------------------------------------------------------

* Logic pfets are 0.25 um long, since at 0.15 um they leak 25 nA/um at ff and 70 C.
* Junction areas assume 0.29 um of diffusion beside each gate.

* ---------------------------------------------------------------- inverters
.subckt pd_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ twice n for a symmetric edge
.ends pd_inverter

.subckt pd_driver a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ 30 fF of clock gates in under 1 ns at slow
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94  $ twice n for a symmetric edge
.ends pd_driver

* Long channels make a slow edge of several ns in two devices.
.subckt pd_delay a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ a few ns a stage at tt
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=4    as=0.244 ad=0.244 ps=2.26 pd=2.26  $ a few ns a stage at tt
.ends pd_delay

* ---------------------------------------------------------------- nand and nor
.subckt pd_nand a b y vdd vss
xna  y  a  x    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, timing is relaxed
xnb  x  b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, timing is relaxed
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
.ends pd_nand

.subckt pd_nor a b y vdd vss
xpa  x  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter, timing is relaxed
xpb  y  b  x    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter, timing is relaxed
xna  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xnb  y  b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
.ends pd_nor

* ---------------------------------------------------------------- flop with reset
* Master-slave on two non-overlapping phases. reset and reset_b must both be
* driven. Reset clamps each storage node while its latch is closed, because
* the weak keepers cannot clear it within the phase-frequency pair's reset
* pulse, and a reset that ends while the slave is open must not let the old
* state through. An open latch follows its input, so its clamp is off there.
*
* The slave is written by a clocked inverter from the master's storage node.
* A transmission gate there joined the master loop to the slave node, and in
* a long time step the simulator's iterations settled that loop flipped.
.subckt pd_flop_reset d master_on master_on_b slave_on slave_on_b reset reset_b q vdd vss

* master
xmn   d       master_on   m       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmp   d       master_on_b m       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xman  master  m      mn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmrn  mn      reset_b vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmap  master  m      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmrp  master  reset_b vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmkp1 mkp     master vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkp2 m       master_on   mkp     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn2 m       master_on_b mkn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn1 mkn     master vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* slave
xsip1 sip     m      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsip2 s       slave_on_b sip   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin2 s       slave_on   sin   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin1 sin     m      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsap  sp      s      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xsrp  q       reset  sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xsan  q       s      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsrn  q       reset  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xskp1 skp     q      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskp2 s       slave_on    skp     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn2 s       slave_on_b  skn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn1 skn     q      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* storage clamps, each only while its latch is closed
xmr1  m       reset        mr   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmr2  mr      master_on_b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsr1  s       reset_b      sr   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsr2  sr      slave_on     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum

* storage loads
* Each storage node carries 20 fF, and its keeper is 8 um long, so that over
* a time step of up to 20 ns the node's own capacitor current outweighs the
* keeper. A strong keeper gave the discretised loop a second, flipped
* solution, which the simulator accepted in steps of a few ns at ring edges.
cm    m       vss  20f
cmas  master  vss  20f
cs    s       vss  20f
cq    q       vss  20f

* wire loads
csip  sip     vss  0.5f
csin  sin     vss  0.5f
cmn   mn      vss  0.5f
cmr   mr      vss  0.5f
csr   sr      vss  0.5f
cmkp  mkp     vss  0.5f
cmkn  mkn     vss  0.5f
csp   sp      vss  0.5f
cskp  skp     vss  0.5f
cskn  skn     vss  0.5f
.ends pd_flop_reset

* ---------------------------------------------------------------- flop with set
* As pd_flop_reset, with nor and nand swapped so that set forces q high.
.subckt pd_flop_set d master_on master_on_b slave_on slave_on_b set set_b q vdd vss

* master
xmn   d       master_on   m       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmp   d       master_on_b m       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmap  mp      m      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmsp  master  set    mp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xman  master  m      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmsn  master  set    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmkp1 mkp     master vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkp2 m       master_on   mkp     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn2 m       master_on_b mkn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn1 mkn     master vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* slave
xsip1 sip     m      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsip2 s       slave_on_b sip   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin2 s       slave_on   sin   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin1 sin     m      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsan  q       s      sn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xssn  sn      set_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsap  q       s      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xssp  q       set_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xskp1 skp     q      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskp2 s       slave_on    skp     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn2 s       slave_on_b  skn     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn1 skn     q      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* storage clamps, each only while its latch is closed
xms1  m       set_b        ms   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xms2  ms      master_on    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xss1  s       set          ss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xss2  ss      slave_on_b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum

* storage loads
* Each storage node carries 20 fF, and its keeper is 8 um long, so that over
* a time step of up to 20 ns the node's own capacitor current outweighs the
* keeper. A strong keeper gave the discretised loop a second, flipped
* solution, which the simulator accepted in steps of a few ns at ring edges.
cm    m       vss  20f
cmas  master  vss  20f
cs    s       vss  20f
cq    q       vss  20f

* wire loads
csip  sip     vss  0.5f
csin  sin     vss  0.5f
cmp   mp      vss  0.5f
cms   ms      vss  0.5f
css   ss      vss  0.5f
cmkp  mkp     vss  0.5f
cmkn  mkn     vss  0.5f
csn   sn      vss  0.5f
cskp  skp     vss  0.5f
cskn  skn     vss  0.5f
.ends pd_flop_set

* ---------------------------------------------------------------- ring phases
* Each ring output sees one driver gate. high is on while pk is high and low
* while pk is low, and neither is on for the two slow stages after each pk
* edge. A master therefore closes before its slave opens even when the
* simulator takes a whole ring edge in one time step, which upset the kit
* flops and a first cut of these.
.subckt pd_phases pk valley peak high high_b low low_b vdd vss
xvalley   pk       valley   vdd vss  pd_driver
xpeak     valley   peak     vdd vss  pd_driver
xslow1    peak     slow_b   vdd vss  pd_delay
xslow2    slow_b   slow     vdd vss  pd_delay
xhigh     peak     slow     high_nand  vdd vss  pd_nand
xhighb    high_nand  high   vdd vss  pd_driver
xhighbb   high     high_b   vdd vss  pd_driver
xlow      peak     slow     low_nor    vdd vss  pd_nor
xlowb     low_nor  low_b    vdd vss  pd_driver
xlowbb    low_b    low      vdd vss  pd_driver

* wire loads
cw_slow_b     slow_b     vss  1f
cw_slow       slow       vss  1f
cw_high_nand  high_nand  vss  1f
cw_low_nor    low_nor    vss  1f
.ends pd_phases

* ---------------------------------------------------------------- phase detector
.subckt phase_detector pk_s pk_r en en_b sar dsm pd_q fire slip_r slip_s ring_clk step step_s vdd vss

* ring inputs
xphases_s   pk_s  valley_s  peak_s  high_s  high_sb  low_s  low_sb  vdd vss  pd_phases
xphases_r   pk_r  valley_r  peak_r  high_r  high_rb  low_r  low_rb  vdd vss  pd_phases

* ---------------------------------------------------------------- SAR: third-peak comparison
* Gray counters 00, 01, 11, 10 that stop at 10, the third peak. The third-peak
* term changes in one bit only, so it cannot glitch and may clock a flop.
xcount0_s   count1_sb  low_s  low_sb  high_s  high_sb  en_b  en  count0_s  vdd vss  pd_flop_reset
xcount1_s   more_s     low_s  low_sb  high_s  high_sb  en_b  en  count1_s  vdd vss  pd_flop_reset
xcount1b_s  count1_s   count1_sb  vdd vss  pd_inverter
xany_s      count0_s   count1_s   none_s  vdd vss  pd_nor
xmore_s     none_s     more_s     vdd vss  pd_inverter
xthird_s    count1_sb  count0_s   third_s  vdd vss  pd_nor
xthirdb_s   third_s    third_sb   vdd vss  pd_inverter

xcount0_r   count1_rb  low_r  low_rb  high_r  high_rb  en_b  en  count0_r  vdd vss  pd_flop_reset
xcount1_r   more_r     low_r  low_rb  high_r  high_rb  en_b  en  count1_r  vdd vss  pd_flop_reset
xcount1b_r  count1_r   count1_rb  vdd vss  pd_inverter
xany_r      count0_r   count1_r   none_r  vdd vss  pd_nor
xmore_r     none_r     more_r     vdd vss  pd_inverter
xflag_r     count1_rb  count0_r   flag_r  vdd vss  pd_nor

* The decision is stored on the sensor's third peak, and fire follows on the
* sensor's next valley, microseconds after the decision has settled.
xdecision   flag_r   third_sb  third_s  third_s  third_sb  en_b  en  decision  vdd vss  pd_flop_reset
xfire       third_s  high_s  high_sb  low_s  low_sb  en_b  en  fire  vdd vss  pd_flop_reset

* ---------------------------------------------------------------- delta-sigma: phase-frequency pair
xlead_r     vdd  low_r  low_rb  high_r  high_rb  clear  clear_b  lead_r  vdd vss  pd_flop_reset
xlead_s     vdd  low_s  low_sb  high_s  high_sb  clear  clear_b  lead_s  vdd vss  pd_flop_reset

* The delay stages stretch the clear pulse by several ns, so the flop that
* clears first cannot end it before the other flop and both masters are clear.
xboth       lead_r  lead_s  both_b  vdd vss  pd_nand
xstretch1   both_b  both_late  vdd vss  pd_delay
xstretch2   both_late  clear_late_b  vdd vss  pd_delay
xclear      en  clear_late_b  clear  vdd vss  pd_nand
xclearb     clear   clear_b   vdd vss  pd_inverter

* ---------------------------------------------------------------- delta-sigma: decision and retiming
* bit is 1 when the reference holds a peak that no sensor peak has answered.
* The pair sets on the slow phase and bit samples on the fast one, so the
* reference must lead by the two slow stages for a 1, a fixed phase offset
* that the delta-sigma loop absorbs.
xbit        lead_r  low_s  low_sb  high_s  high_sb  en_b  en  bit  vdd vss  pd_flop_reset

* Set while stopped, so each pass starts with the step connected.
xretime_r   bit  high_r  high_rb  low_r  low_rb  en_b  en  retime_r  vdd vss  pd_flop_set
xretime_s   bit  high_s  high_sb  low_s  low_sb  en_b  en  retime_s  vdd vss  pd_flop_set
xgate_r     retime_r  dsm  step_rb  vdd vss  pd_nand
xstep_r     step_rb   step    vdd vss  pd_driver
xgate_s     retime_s  dsm  step_sb  vdd vss  pd_nand
xstep_s     step_sb   step_s  vdd vss  pd_driver

* ---------------------------------------------------------------- outputs
xsar_b      sar  sar_b  vdd vss  pd_inverter
xpick_sar   sar    decision  pick_sar_b  vdd vss  pd_nand
xpick_dsm   sar_b  bit       pick_dsm_b  vdd vss  pd_nand
xselect     pick_sar_b  pick_dsm_b  pd_q  vdd vss  pd_nand

xring_clk   peak_s  ring_clk  vdd vss  pd_driver

* ---------------------------------------------------------------- slip detector
* A peak that finds its own flop of the pair already set is a second peak of
* that ring with no peak of the other between them. The slip flop samples the
* pair flop on the edge that sets it, which is safe because the pair flop's
* slave opens two slow stages after the slip flop's master has closed.
xkeep_r     lead_r  slip_r  keep_rb  vdd vss  pd_nor
xkeepb_r    keep_rb  keep_r  vdd vss  pd_inverter
xslip_r     keep_r  low_r  low_rb  high_r  high_rb  en_b  en  slip_r  vdd vss  pd_flop_reset
xkeep_s     lead_s  slip_s  keep_sb  vdd vss  pd_nor
xkeepb_s    keep_sb  keep_s  vdd vss  pd_inverter
xslip_s     keep_s  low_s  low_sb  high_s  high_sb  en_b  en  slip_s  vdd vss  pd_flop_reset

* ---------------------------------------------------------------- wire loads
* Phase nets run to every flop of their ring, outputs to the core's buffers.
cw_valley_s      valley_s      vss  2f
cw_peak_s        peak_s        vss  4f
cw_high_s        high_s        vss  8f
cw_high_sb       high_sb       vss  8f
cw_low_s         low_s         vss  8f
cw_low_sb        low_sb        vss  8f
cw_valley_r      valley_r      vss  2f
cw_peak_r        peak_r        vss  4f
cw_high_r        high_r        vss  6f
cw_high_rb       high_rb       vss  6f
cw_low_r         low_r         vss  6f
cw_low_rb        low_rb        vss  6f
cw_count0_s      count0_s      vss  2f
cw_count1_s      count1_s      vss  2f
cw_count1_sb     count1_sb     vss  2f
cw_none_s        none_s        vss  1f
cw_more_s        more_s        vss  1f
cw_third_s       third_s       vss  3f
cw_third_sb      third_sb      vss  2f
cw_count0_r      count0_r      vss  2f
cw_count1_r      count1_r      vss  2f
cw_count1_rb     count1_rb     vss  2f
cw_none_r        none_r        vss  1f
cw_more_r        more_r        vss  1f
cw_flag_r        flag_r        vss  3f
cw_decision      decision      vss  2f
cw_fire          fire          vss  5f
cw_lead_r        lead_r        vss  3f
cw_lead_s        lead_s        vss  3f
cw_both_b        both_b        vss  1f
cw_both_late     both_late     vss  1f
cw_clear_late_b  clear_late_b  vss  1f
cw_clear         clear         vss  3f
cw_clear_b       clear_b       vss  3f
cw_bit           bit           vss  4f
cw_retime_r      retime_r      vss  2f
cw_retime_s      retime_s      vss  2f
cw_step_rb       step_rb       vss  1f
cw_step_sb       step_sb       vss  1f
cw_step          step          vss  5f
cw_step_s        step_s        vss  5f
cw_sar_b         sar_b         vss  1f
cw_pick_sar_b    pick_sar_b    vss  1f
cw_pick_dsm_b    pick_dsm_b    vss  1f
cw_pd_q          pd_q          vss  5f
cw_ring_clk      ring_clk      vss  5f
cw_keep_rb       keep_rb       vss  1f
cw_keep_r        keep_r        vss  1f
cw_slip_r        slip_r        vss  5f
cw_keep_sb       keep_sb       vss  1f
cw_keep_s        keep_s        vss  1f
cw_slip_s        slip_s        vss  5f
.ends phase_detector
