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
cx   x  vss  0.5f
.ends pd_nand

.subckt pd_nor a b y vdd vss
xpa  x  a  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter, timing is relaxed
xpb  y  b  x    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter, timing is relaxed
xna  y  a  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xnb  y  b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
cx   x  vss  0.5f
.ends pd_nor

* ---------------------------------------------------------------- flop with clear
* Master-slave on two non-overlapping phases, for the phase-frequency pair,
* whose clear pulse lasts only a few ns. clear and clear_b must both be
* driven. The clear clamps each storage node while its latch is closed,
* because the weak keepers cannot flip it within the pulse, and a clear that
* ends while the slave is open must not let the old state through. An open
* latch follows its input, so its clamp is off there, and the master's
* inverter is not cleared, since its keeper would then fight the open input
* for as long as en is low.
*
* The slave is written by a clocked inverter from the master's storage node.
* A transmission gate there joined the master loop to the slave node, and in
* a long time step the simulator's iterations settled that loop flipped.
*
* Every storage node carries 20 fF and its keeper is 16 um long, so that
* over a time step of up to 40 ns the node's own capacitor current outweighs
* the keeper. A strong keeper gave the discretised loop a second, flipped
* solution, which the simulator accepted in steps of a few ns at ring edges.
* The keepers are not clocked, since an open latch's input overdrives them
* at once. The output is driven at all times and carries only its wiring,
* which shortens the pair's edge where the decision flop samples it (9 ns
* at tt, 13 ns with 20 fF).
.subckt pd_flop_clear d master_on master_on_b slave_on slave_on_b clear clear_b q s vdd vss

* master
xmn   m       master_on    d       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmp   m       master_on_b  d       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xman  master  m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmap  master  m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmkp  m       master       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn  m       master       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* slave
xsip1 sip     m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsip2 s       slave_on_b   sip     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin2 s       slave_on     sin     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin1 sin     m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsap  sp      s            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xscp  q       clear        sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xsan  q       s            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xscn  q       clear        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xskp  s       q            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn  s       q            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* storage clamps, each only while its latch is closed
xmc1  m       clear        mc      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmc2  mc      master_on_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsc1  s       clear_b      sc      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsc2  sc      slave_on     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum

* storage loads
cm    m       vss  20f
cmas  master  vss  20f
cs    s       vss  20f

* wire loads
csip  sip     vss  0.5f
csin  sin     vss  0.5f
cmc   mc      vss  0.5f
csc   sc      vss  0.5f
csp   sp      vss  0.5f
cq    q       vss  1f
.ends pd_flop_clear

* ---------------------------------------------------------------- flop with reset
* As pd_flop_clear, for a reset that lasts while en is low. The rings are
* stopped with their outputs low then, so a peak-clocked flop has its master
* open and only its output gate is reset. The keeper turns the slave's node
* within a microsecond.
.subckt pd_flop_reset d master_on master_on_b slave_on slave_on_b reset q s vdd vss

* master
xmn   m       master_on    d       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmp   m       master_on_b  d       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xman  master  m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmap  master  m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmkp  m       master       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn  m       master       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* slave
xsip1 sip     m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsip2 s       slave_on_b   sip     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin2 s       slave_on     sin     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin1 sin     m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsap  sp      s            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xsrp  q       reset        sp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xsan  q       s            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsrn  q       reset        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xskp  s       q            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn  s       q            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* storage loads
cm    m       vss  20f
cmas  master  vss  20f
cs    s       vss  20f
cq    q       vss  20f

* wire loads
csip  sip     vss  0.5f
csin  sin     vss  0.5f
csp   sp      vss  0.5f
.ends pd_flop_reset

* ---------------------------------------------------------------- flop with set
* For the valley-clocked retiming flops, whose slave is open while en is low.
* set forces the output at once and the master through its keeper, so the
* flop still holds a one when set ends.
.subckt pd_flop_set d master_on master_on_b slave_on slave_on_b set set_b q vdd vss

* master
xmn   m       master_on    d       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmp   m       master_on_b  d       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmap  mp      m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xmsp  master  set          mp      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xman  master  m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmsn  master  set          vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xmkp  m       master       vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xmkn  m       master       vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* slave
xsip1 sip     m            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsip2 s       slave_on_b   sip     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin2 s       slave_on     sin     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsin1 sin     m            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsan  q       s            sn      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xssn  sn      set_b        vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum
xsap  q       s            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xssp  q       set_b        vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ as the inverter
xskp  s       q            vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper
xskn  s       q            vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.122 ad=0.122 ps=1.42 pd=1.42  $ weak keeper

* storage loads
cm    m       vss  20f
cmas  master  vss  20f
cs    s       vss  20f
cq    q       vss  20f

* wire loads
csip  sip     vss  0.5f
csin  sin     vss  0.5f
cmp   mp      vss  0.5f
csn   sn      vss  0.5f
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
xhighb    peak     slow     high_b   vdd vss  pd_nand
xhigh     high_b   high     vdd vss  pd_driver
xlow      peak     slow     low      vdd vss  pd_nor
xlowb     low      low_b    vdd vss  pd_driver

* wire loads
cw_slow_b  slow_b  vss  1f
cw_slow    slow    vss  1f
.ends pd_phases

* ---------------------------------------------------------------- phase detector
.subckt phase_detector pk_s pk_r en en_b dsm pd_q slip_r slip_s ring_clk ring_clk_r step step_s vdd vss

* ring inputs
* The valley nets of the phase generators are the ring clocks to the logic.
xphases_s   pk_s  ring_clk    peak_s  high_s  high_sb  low_s  low_sb  vdd vss  pd_phases
xphases_r   pk_r  ring_clk_r  peak_r  high_r  high_rb  low_r  low_rb  vdd vss  pd_phases

* ---------------------------------------------------------------- phase-frequency pair
xlead_r     vdd  low_r  low_rb  high_r  high_rb  clear  clear_b  lead_r  lead_rb  vdd vss  pd_flop_clear
xlead_s     vdd  low_s  low_sb  high_s  high_sb  clear  clear_b  lead_s  lead_sb  vdd vss  pd_flop_clear

* The delay stages stretch the clear pulse by several ns, so the flop that
* clears first cannot end it before the other flop and both masters are clear.
xboth       lead_r  lead_s  both_b  vdd vss  pd_nand
xstretch1   both_b  both_late  vdd vss  pd_delay
xstretch2   both_late  clear_late_b  vdd vss  pd_delay
xclear      en  clear_late_b  clear  vdd vss  pd_nand
xclearb     clear   clear_b   vdd vss  pd_inverter

* ---------------------------------------------------------------- decision and retiming
* pd_q is 1 when the reference holds a peak that no sensor peak has answered.
* The pair sets on the slow phase and pd_q samples on the fast one, so the
* reference must lead by the two slow stages for a 1, a fixed phase offset
* that the delta-sigma loop absorbs.
xdecision   lead_r  low_s  low_sb  high_s  high_sb  en_b  pd_q  pd_qb  vdd vss  pd_flop_reset

* Set while stopped, so each pass starts with the step connected.
xretime_r   pd_q  high_r  high_rb  low_r  low_rb  en_b  en  retime_r  vdd vss  pd_flop_set
xretime_s   pd_q  high_s  high_sb  low_s  low_sb  en_b  en  retime_s  vdd vss  pd_flop_set
xgate_r     retime_r  dsm  step_rb  vdd vss  pd_nand
xstep_r     step_rb   step    vdd vss  pd_driver
xgate_s     retime_s  dsm  step_sb  vdd vss  pd_nand
xstep_s     step_sb   step_s  vdd vss  pd_driver

* ---------------------------------------------------------------- slip detector
* A peak that finds its own flop of the pair already set is a second peak of
* that ring with no peak of the other between them. The slip flop samples the
* pair flop on the edge that sets it, which is safe because the pair flop's
* slave opens two slow stages after the slip flop's master has closed. Both
* take the slave nodes, which are the complements of the outputs.
xkeep_r     lead_rb  slip_rb  keep_r  vdd vss  pd_nand
xslip_r     keep_r  low_r  low_rb  high_r  high_rb  en_b  slip_r  slip_rb  vdd vss  pd_flop_reset
xkeep_s     lead_sb  slip_sb  keep_s  vdd vss  pd_nand
xslip_s     keep_s  low_s  low_sb  high_s  high_sb  en_b  slip_s  slip_sb  vdd vss  pd_flop_reset

* ---------------------------------------------------------------- wire loads
* Phase nets run to every flop of their ring, outputs to the core's buffers.
cw_peak_s        peak_s        vss  2f
cw_high_s        high_s        vss  8f
cw_high_sb       high_sb       vss  8f
cw_low_s         low_s         vss  8f
cw_low_sb        low_sb        vss  8f
cw_peak_r        peak_r        vss  2f
cw_high_r        high_r        vss  6f
cw_high_rb       high_rb       vss  6f
cw_low_r         low_r         vss  6f
cw_low_rb        low_rb        vss  6f
cw_lead_r        lead_r        vss  3f
cw_lead_s        lead_s        vss  3f
cw_lead_rb       lead_rb       vss  1f
cw_lead_sb       lead_sb       vss  1f
cw_both_b        both_b        vss  1f
cw_both_late     both_late     vss  1f
cw_clear_late_b  clear_late_b  vss  1f
cw_clear         clear         vss  3f
cw_clear_b       clear_b       vss  3f
cw_pd_q          pd_q          vss  5f
cw_pd_qb         pd_qb         vss  1f
cw_retime_r      retime_r      vss  2f
cw_retime_s      retime_s      vss  2f
cw_step_rb       step_rb       vss  1f
cw_step_sb       step_sb       vss  1f
cw_step          step          vss  5f
cw_step_s        step_s        vss  5f
cw_keep_r        keep_r        vss  1f
cw_keep_s        keep_s        vss  1f
cw_slip_rb       slip_rb       vss  1f
cw_slip_sb       slip_sb       vss  1f
cw_slip_r        slip_r        vss  5f
cw_slip_s        slip_s        vss  5f
cw_ring_clk      ring_clk      vss  5f
cw_ring_clk_r    ring_clk_r    vss  5f
.ends phase_detector
