* ----------------------------------------------------------------------------
* phase_detector.sp  ring comparison, step retiming and slip detection
* ----------------------------------------------------------------------------

.subckt phase_detector pk_s pk_r en en_b sar dsm pd_q fire slip ring_clk step vdd vss

* ---------------------------------------------------------------- input buffers
* One buffer input on each ring output, so both rings see the same load.
xbuf_s   pk_s  vss vss vdd vdd  ps     sky130_fd_sc_hd__buf_2
xbuf_r   pk_r  vss vss vdd vdd  pr     sky130_fd_sc_hd__buf_2
xinv_s   ps    vss vss vdd vdd  valley_s  sky130_fd_sc_hd__inv_2
xinv_r   pr    vss vss vdd vdd  valley_r  sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- SAR: third-peak comparison
* A two-bit ripple counter on each ring reads 3 from its third peak on. The
* reference's third peak sets its flag, and the sensor's sets fired, whose edge
* samples the flag once, so later peaks cannot change the decision.
xcount0_s ps        count0_sb  en vss vss vdd vdd  count0_s  count0_sb  sky130_fd_sc_hd__dfrbp_1
xcount1_s count0_sb count1_sb  en vss vss vdd vdd  count1_s  count1_sb  sky130_fd_sc_hd__dfrbp_1
xthird_s  count0_s  count1_s   vss vss vdd vdd  third_s  sky130_fd_sc_hd__and2_1
xcount0_r pr        count0_rb  en vss vss vdd vdd  count0_r  count0_rb  sky130_fd_sc_hd__dfrbp_1
xcount1_r count0_rb count1_rb  en vss vss vdd vdd  count1_r  count1_rb  sky130_fd_sc_hd__dfrbp_1
xthird_r  count0_r  count1_r   vss vss vdd vdd  third_r  sky130_fd_sc_hd__and2_1

xflag_r  third_r  vdd      en vss vss vdd vdd  flag_r    sky130_fd_sc_hd__dfrtp_1
xfired   third_s  vdd      en vss vss vdd vdd  fired     sky130_fd_sc_hd__dfrtp_1
xsar_q   fired    flag_r   en vss vss vdd vdd  decision  sky130_fd_sc_hd__dfrtp_1

* fire comes through two buffers, so it rises after pd_q has settled.
xfire1   fired       vss vss vdd vdd  fire_delay  sky130_fd_sc_hd__buf_1
xfire2   fire_delay  vss vss vdd vdd  fire        sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- delta-sigma: phase and retiming flops
xphase   ps        pr     en vss vss vdd vdd  bit     sky130_fd_sc_hd__dfrtp_1

* Set while stopped, so each pass starts with the step connected.
xretime  valley_r  bit    en vss vss vdd vdd  step_q  sky130_fd_sc_hd__dfstp_1
xstep    step_q    dsm    vss vss vdd vdd  step  sky130_fd_sc_hd__and2_1

xselect  bit  decision  sar  vss vss vdd vdd  pd_q  sky130_fd_sc_hd__mux2_1
xclk     valley_s  vss vss vdd vdd  ring_clk  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- slip detector
* A phase-frequency flop pair records which ring peaked last. A peak that finds
* its own flop still set is the second peak of that ring with none of the other
* between them. The reset is stretched by a delay gate, so that the flop which
* clears first cannot end the pulse before the other has cleared. Each flop is
* read through a latch that closes on the same peak edge, before the flop can
* change, so the slip flop sees the state from before the edge. The slip flops
* hold once set, until en falls.
xlead_r    pr  vdd  lead_reset  vss vss vdd vdd  lead_r  sky130_fd_sc_hd__dfrtp_1
xlead_s    ps  vdd  lead_reset  vss vss vdd vdd  lead_s  sky130_fd_sc_hd__dfrtp_1
xboth      lead_r  lead_s  vss vss vdd vdd  both  sky130_fd_sc_hd__and2_1
xstretch   both  vss vss vdd vdd  both_late  sky130_fd_sc_hd__dlygate4sd3_1
xclear     both  both_late  en_b  vss vss vdd vdd  lead_reset  sky130_fd_sc_hd__nor3_1
xhold_r    lead_r  pr  vss vss vdd vdd  held_r  sky130_fd_sc_hd__dlxtn_1
xhold_s    lead_s  ps  vss vss vdd vdd  held_s  sky130_fd_sc_hd__dlxtn_1
xkeep_r    held_r  slip_r  vss vss vdd vdd  keep_r  sky130_fd_sc_hd__or2_1
xkeep_s    held_s  slip_s  vss vss vdd vdd  keep_s  sky130_fd_sc_hd__or2_1
xslip_r    pr  keep_r  en  vss vss vdd vdd  slip_r  sky130_fd_sc_hd__dfrtp_1
xslip_s    ps  keep_s  en  vss vss vdd vdd  slip_s  sky130_fd_sc_hd__dfrtp_1
xslip      slip_r  slip_s  vss vss vdd vdd  slip  sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------- wire loads
* Estimated routing of each net across the block, 10 fF a net. The charge it
* adds also lets the simulator's step control see every edge.
cw_ps          ps          vss  10f
cw_pr          pr          vss  10f
cw_valley_s    valley_s    vss  10f
cw_valley_r    valley_r    vss  10f
cw_count0_s    count0_s    vss  10f
cw_count0_sb   count0_sb   vss  10f
cw_count1_s    count1_s    vss  10f
cw_count1_sb   count1_sb   vss  10f
cw_third_s     third_s     vss  10f
cw_count0_r    count0_r    vss  10f
cw_count0_rb   count0_rb   vss  10f
cw_count1_r    count1_r    vss  10f
cw_count1_rb   count1_rb   vss  10f
cw_third_r     third_r     vss  10f
cw_flag_r      flag_r      vss  10f
cw_fired       fired       vss  10f
cw_decision    decision    vss  10f
cw_bit         bit         vss  10f
cw_step_q      step_q      vss  10f
cw_lead_r      lead_r      vss  10f
cw_lead_s      lead_s      vss  10f
cw_lead_reset  lead_reset  vss  10f
cw_both_late   both_late   vss  10f
cw_held_r      held_r      vss  10f
cw_held_s      held_s      vss  10f
cw_slip_r      slip_r      vss  10f
cw_slip_s      slip_s      vss  10f

.ends phase_detector
