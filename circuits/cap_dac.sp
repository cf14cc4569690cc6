* ----------------------------------------------------------------
* cap_dac.sp  reference load array and sensor-side replica
* ----------------------------------------------------------------

* ---------------------------------------------------------------- switched branch
* units is the branch weight in 160 fF units. The switch has one finger a unit,
* so every bit settles with the same time constant and its fingers keep the
* width, and the model bin, of the least significant bit.
.subckt cap_dac_branch common plate bit en_b vdd vss units=1

* local driver
xdrive_bn  bit_b   bit    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, gate load only
xdrive_bp  bit_b   bit    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice n for a symmetric edge
xdrive_on  gate_n  bit_b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, edges of a few ns suffice
xdrive_op  gate_n  bit_b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice n for a symmetric edge

* transmission gate
xswitch_n  common  gate_n plate vss  sky130_fd_pr__nfet_01v8 w={2.0*units} l=0.18 nf={max(1, floor(units + 0.5))}
+ as={0.58*units} ad={0.58*units} ps={2*(2.0*units+0.29)} pd={2*(2.0*units+0.29)}  $ 2 um a unit settles to 0.016 % at slow, l=0.18 leaks 7x less than 0.15
xswitch_p  common  bit_b  plate vdd  sky130_fd_pr__pfet_01v8 w={max(0.42, 0.5*units)} l=0.15 nf={max(1, floor(units + 0.5))}
+ as={0.29*max(0.42, 0.5*units)} ad={0.29*max(0.42, 0.5*units)} ps={2*(max(0.42, 0.5*units)+0.29)} pd={2*(max(0.42, 0.5*units)+0.29)}  $ a quarter of n, it is off inside the low window

* plate clamp
xclamp     plate   en_b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum, a held plate must not droop
.ends cap_dac_branch

* ---------------------------------------------------------------- reference load
.subckt cap_dac ref code0 code1 code2 code3 code4 sar step en_b vdd vss

* base
xbase      ref     vss  sky130_fd_pr__cap_mim_m3_1 w=27.235 l=27.235  $ 1.5 pF

* bit 0, units of 160 fF
xbranch0   ref plate0 code0 en_b vdd vss cap_dac_branch units=1
xunit0_0   plate0  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795  $ 160 fF

* bit 1
xbranch1   ref plate1 code1 en_b vdd vss cap_dac_branch units=2
xunit1_0   plate1  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit1_1   plate1  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795

* bit 2
xbranch2   ref plate2 code2 en_b vdd vss cap_dac_branch units=4
xunit2_0   plate2  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit2_1   plate2  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit2_2   plate2  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit2_3   plate2  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795

* bit 3
xbranch3   ref plate3 code3 en_b vdd vss cap_dac_branch units=8
xunit3_0   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_1   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_2   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_3   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_4   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_5   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_6   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit3_7   plate3  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795

* bit 4
xbranch4   ref plate4 code4 en_b vdd vss cap_dac_branch units=16
xunit4_0   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_1   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_2   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_3   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_4   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_5   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_6   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_7   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_8   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_9   plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_10  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_11  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_12  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_13  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_14  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795
xunit4_15  plate4  vss  sky130_fd_pr__cap_mim_m3_1 w=8.795 l=8.795

* SAR offset
xbranch_sar  ref plate_sar sar en_b vdd vss cap_dac_branch units=0.5
xoffset      plate_sar  vss  sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175  $ 80 fF

* delta-sigma step
xbranch_step ref plate_step step en_b vdd vss cap_dac_branch units=1.875
xstep        plate_step vss  sky130_fd_pr__cap_mim_m3_1 w=12.095 l=12.095  $ 300 fF
.ends cap_dac

* ---------------------------------------------------------------- sensor-side replica
* Every branch of cap_dac without its capacitors, so that the switch and plate
* parasitics switched by the code load the sensor node as they load ref.
.subckt cap_replica sns code0 code1 code2 code3 code4 sar step en_b vdd vss
xbranch0     sns plate0     code0 en_b vdd vss cap_dac_branch units=1
xbranch1     sns plate1     code1 en_b vdd vss cap_dac_branch units=2
xbranch2     sns plate2     code2 en_b vdd vss cap_dac_branch units=4
xbranch3     sns plate3     code3 en_b vdd vss cap_dac_branch units=8
xbranch4     sns plate4     code4 en_b vdd vss cap_dac_branch units=16
xbranch_sar  sns plate_sar  sar   en_b vdd vss cap_dac_branch units=0.5
xbranch_step sns plate_step step  en_b vdd vss cap_dac_branch units=1.875
.ends cap_replica
