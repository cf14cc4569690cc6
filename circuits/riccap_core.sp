* ----------------------------------------------------------------------------
* riccap_core.sp  ring pair, phase detector and logic interface buffers
* ----------------------------------------------------------------------------

.include ring_pair.sp
.include phase_detector.sp

.subckt riccap_core en sar dsm code0 code1 code2 code3 code4 test pd_q slip_r slip_s ring_clk ring_clk_r sensor vdd vss

* ---------------------------------------------------------------- from the logic
xbuf_en    en        vss vss vdd vdd  en_i     sky130_fd_sc_hd__buf_2
xinv_en    en_i      vss vss vdd vdd  en_b     sky130_fd_sc_hd__inv_2
xbuf_sar   sar       vss vss vdd vdd  sar_i    sky130_fd_sc_hd__buf_1
xbuf_dsm   dsm       vss vss vdd vdd  dsm_i    sky130_fd_sc_hd__buf_1
xbuf_test  test      vss vss vdd vdd  test_i   sky130_fd_sc_hd__buf_1
xinv_test  test_i    vss vss vdd vdd  test_b   sky130_fd_sc_hd__inv_1
xbuf_c0    code0     vss vss vdd vdd  code0_i  sky130_fd_sc_hd__buf_1
xbuf_c1    code1     vss vss vdd vdd  code1_i  sky130_fd_sc_hd__buf_1
xbuf_c2    code2     vss vss vdd vdd  code2_i  sky130_fd_sc_hd__buf_1
xbuf_c3    code3     vss vss vdd vdd  code3_i  sky130_fd_sc_hd__buf_1
xbuf_c4    code4     vss vss vdd vdd  code4_i  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- analog core
xpair  en_i en_b test_i test_b code0_i code1_i code2_i code3_i code4_i sar_i step step_s sensor pk_s pk_r vdd vss  ring_pair
xpd    pk_s pk_r en_i en_b dsm_i pd_i slip_r_i slip_s_i ring_clk_i ring_clk_r_i step step_s vdd vss  phase_detector

* ---------------------------------------------------------------- to the logic
xbuf_pd    pd_i          vss vss vdd vdd  pd_q        sky130_fd_sc_hd__buf_2
xbuf_slr   slip_r_i      vss vss vdd vdd  slip_r      sky130_fd_sc_hd__buf_2
xbuf_sls   slip_s_i      vss vss vdd vdd  slip_s      sky130_fd_sc_hd__buf_2
xbuf_clk   ring_clk_i    vss vss vdd vdd  ring_clk    sky130_fd_sc_hd__buf_2
xbuf_clkr  ring_clk_r_i  vss vss vdd vdd  ring_clk_r  sky130_fd_sc_hd__buf_2

.ends riccap_core
