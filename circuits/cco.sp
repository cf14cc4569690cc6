* ----------------------------------------------------------------
* cco.sp  capacitance-controlled ring oscillator
* ----------------------------------------------------------------

* ---------------------------------------------------------------- conversion stage
.subckt cco_stage in sel_a sel_a_n sel_b sel_b_n en_b load_a load_b sns vdd vss

* conversion pfet
xpc1 pc1    in      vdd    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ four in series set 150 nA at tt
xpc2 pc2    in      pc1    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ four in series set 150 nA at tt
xpc3 pc3    in      pc2    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ four in series set 150 nA at tt
xpc4 drv    in      pc3    vdd sky130_fd_pr__pfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ four in series set 150 nA at tt

* conversion nfet
* W is 0.5 um because the ss model does not converge at exactly 0.42 by 20 um.
xnc1 drv    in      nc1    vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ two in series, 0.6 uA at VL
xnc2 nc1    in      vss    vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ two in series, 0.6 uA at VL

* charge gates
xnga drv    sel_a   load_a vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 11 kohm at VH, slow and cold
xpga drv    sel_a_n load_a vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long enough to leak little when off
xngb drv    sel_b   load_b vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ 11 kohm at VH, slow and cold
xpgb drv    sel_b_n load_b vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ long enough to leak little when off

* sense gates
xnsa load_a sel_a   sns    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ as the charge gate, carries no DC
xpsa load_a sel_a_n sns    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ as the charge gate, carries no DC
xnsb load_b sel_b   sns    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ as the charge gate, carries no DC
xpsb load_b sel_b_n sns    vdd sky130_fd_pr__pfet_01v8 w=1    l=0.25 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ as the charge gate, carries no DC

* reset clamps
xnka load_a en_b    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ clears 6.5 pF in 1 us, leaks pA when hot
xnkb load_b en_b    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42  $ clears 6.5 pF in 1 us, leaks pA when hot
.ends cco_stage

* ---------------------------------------------------------------- schmitt trigger
* The feedback pair takes its gates from hold, a buffered copy of out, so that
* its 0.4 pF of gate does not slow the trigger's own output edge.
.subckt cco_schmitt in out hold vdd vss
xp1  y      in      vdd    vdd sky130_fd_pr__pfet_01v8 w=1    l=16   as=0.29  ad=0.29  ps=2.58 pd=2.58  $ weak against xp3 to place VL low
xp2  out    in      y      vdd sky130_fd_pr__pfet_01v8 w=2    l=8    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 16 um2 for threshold matching
xp3  vss    hold    y      vdd sky130_fd_pr__pfet_01v8 w=2    l=8    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 16 um2, with xp1 sets VL
xn1  x      in      vss    vss sky130_fd_pr__nfet_01v8 w=4    l=4    as=1.16  ad=1.16  ps=8.58 pd=8.58  $ strong pull-down places VH low
xn2  out    in      x      vss sky130_fd_pr__nfet_01v8 w=4    l=4    as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 16 um2 for threshold matching
xn31 vdd    hold    x1     vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ three in series hold crossover to 0.7 uA
xn32 x1     hold    x2     vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ three in series hold crossover to 0.7 uA
xn33 x2     hold    x      vss sky130_fd_pr__nfet_01v8 w=0.5  l=20   as=0.145 ad=0.145 ps=1.58 pd=1.58  $ three in series hold crossover to 0.7 uA
.ends cco_schmitt

* ---------------------------------------------------------------- ring
.subckt cco en en_b sel_a sel_b load_a load_b pk vdd vss

xstage   gate sel_a sel_a_n sel_b sel_b_n en_b load_a load_b sns vdd vss cco_stage
xschmitt sns  trip  fall    vdd  vss     cco_schmitt

* Logic pfets are 0.25 um long, since at 0.15 um they leak 25 nA/um at ff and 70 C.

* select complements
xnia sel_a_n sel_a vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, static
xpia sel_a_n sel_a vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ minimum, static
xnib sel_b_n sel_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, static
xpib sel_b_n sel_b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ minimum, static

* loop inverters
xni1 rise    trip  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ minimum, light load on the trigger
xpi1 rise    trip  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ minimum, light load on the trigger
xni2 fall    rise  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives 0.4 pF of feedback gate
xpi2 fall    rise  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94  $ drives 0.4 pF of feedback gate

* enable nand
xnn1 gate    fall  nn1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives 0.5 pF of conversion gate
xnn2 nn1     en    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives 0.5 pF of conversion gate
xpn1 gate    fall  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives 0.5 pF of conversion gate
xpn2 gate    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives 0.5 pF of conversion gate

* output buffer
xno1 pk      fall  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26  $ drives the phase detector inputs
xpo1 pk      fall  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 as=0.487 ad=0.487 ps=3.94 pd=3.94  $ drives the phase detector inputs
.ends cco
