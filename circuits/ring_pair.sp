* ----------------------------------------------------------------------------
* ring_pair.sp  matched sensor and reference rings with their loads
* ----------------------------------------------------------------------------

.include cco.sp
.include cap_dac.sp

.subckt ring_pair en en_b test test_b code0 code1 code2 code3 code4 sar step step_s sensor pk_s pk_r vdd vss

* ---------------------------------------------------------------- rings
* Pair A of the sensor ring is the sensor, pair B the test capacitor. The
* reference ring carries the same pair B unused, so both rings match.
xsensor     en en_b test_b test  sensor   test_plate  pk_s  vdd vss  cco
xreference  en en_b vdd    vss   ref      spare_plate pk_r  vdd vss  cco

* ---------------------------------------------------------------- loads
* The sensor ring sees its array replica on whichever load pair is selected.
* Its step branch follows step_s, retimed on the sensor's own valley, so each
* ring takes its step switch's charge at its own turn-around.
xdac           ref         code0 code1 code2 code3 code4 sar step en_b vdd vss  cap_dac
xreplica       sensor      code0 code1 code2 code3 code4 sar step_s en_b vdd vss  cap_replica
xreplica_test  test_plate  code0 code1 code2 code3 code4 sar step_s en_b vdd vss  cap_replica

* 4.0 pF at typical, ca (w + dw)^2 with ca 2 fF/um2 and dw 0.15 um. The kit's
* generator draws at most 30 um a side, so four units of 22.21 um give the
* area of one 44.57 um plate.
xtest_cap0  test_plate vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtest_cap1  test_plate vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtest_cap2  test_plate vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xtest_cap3  test_plate vss  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends ring_pair
