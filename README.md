# riccap

riccap is a capacitance-to-digital readout IP on SKY130 for solar-harvested
sensor nodes. It converts a grounded sensor of 1.5 to 6.5 pF at typical MIM
capacitance (1.68 to 5.91 pF at every MIM corner, with range set within one
count of either end, datasheet Section 5) 100 times per second within
1.5 uW, from a 1.6 to 1.95 V rail at 0 to 70 C. A sensor ring and a
reference ring, both capacitance-controlled oscillators, are compared by a
flip-flop phase detector. A 5-bit SAR pass on a binary MIM array (160 fF LSB
on a 1.5 pF base) and a 128-cycle incremental delta-sigma pass on a 300 fF
step balance the reference against the sensor, so supply drift cancels at
balance. The reading is Cbase + code * Clsb + count / 128 * Cstep, each term
taken at its MIM's value at the corner. The design follows the two-step
readout of Fan, Law, Mak and Martins, "A 0.3-V, 37.5-nW 1.5~6.5-pF-Input-Range
Supply Voltage Tolerant Capacitive Sensor Readout" (Section II).

    sensor ──TG┐                                          clk start rst_n test
    Ctest ───TG┴─ sensor ring ─┐                                 │
                               ├─ phase detector ── pd_q ───────▶ riccap_ctrl ─▶ code count ready
    Cbase + array + step ──TG── reference ring ─┘  slip_r, slip_s ▶    │         fault range bitstream
                                                   ring_clk ─────────▶ │
                                                   ring_clk_r ───────▶ │
              ▲                                                        │
              └────────────────── code, sar, dsm, en ◀─────────────────┘

## 1 Results

Every transistor figure below comes from kit transistors with junction areas
on every device, simulated with `signoff sim signoff/riccap.toml BENCH
--corner CORNER --samples 0` on this tree, or by `signoff run` in CI, unless
its run says otherwise. The ring pair is drawn and extracted (section 5).
ring_pair_psrr is judged on the extraction and the other rows on the
schematic, which carries no wire loads now that the layout supplies them.
The figures below are those of a CI run in a clean clone (68 minutes on 8
cores), which ran every whole conversion to its end. A second clean-clone
run of the tree with its documents brought up to date gave the same figures
in 77 minutes. A third, after the noise referral moved to the ring's dT/dC,
gave the noise row below and the same figures for every other row in 61
minutes. For each conversion of the first run the logic dump and the raw
file were read: 128 strobes on bit_clk whose ones sum to count, the bench's
own count of pd_q at the sensor valley edges equal to count, no slip in the
delta-sigma pass, full swings on both rings, pd_q changing only within 50 ns
after a sensor peak, and steady ring periods. Model figures come from the
model bench at each corner (section 3). Items that are not met stand in
`signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | within 40 fF | -1.3 fF (code 15, count 42, ready 2.69 ms after start) | conversion, tt, 4.0 pF |
| reading_accuracy | within 9 fF | tt: +0.3 fF at 2.0 pF (code 2, count 77), -1.4 fF at 5.0 pF (code 21, count 59); slow: -1.1 fF at 2.0 pF (code 1, count 50), +2.2 fF at 5.0 pF (code 17, count 83); fast: -1.7 fF at 2.0 pF (code 4, count 56), +1.9 fF at 5.0 pF (code 25, count 93) | conversion, each corner, 2.0 and 5.0 pF |
| function_range | within 58 fF | -1.2 fF tt (code 26, count 59), -0.6 fF slow (code 22, count 40), -0.6 fF fast (code 31, count 74) | conversion, each corner, 5.8 pF |
| test_reading | within 3 % | +0.031 % tt (code 15, count 43), -0.053 % slow (code 14, count 98), +0.005 % fast (code 15, count 55) | conversion, each corner, TEST mode |
| power | at most 1.5 uW | 0.77 uW (0.44 analog, 0.33 logic) | conversion, tt, 4.0 pF |
| balance_psrr | at most 0.75 % | 0.0030 % tt, 0.0033 % slow, 0.029 % fast | balance, each corner |
| ring_pair_psrr | at most 0.75 % | 0.141 % tt, 0.125 % slow, 0.147 % fast | balance, each corner, drawn and extracted pair, `signoff run signoff/ring_pair.toml` |
| ring_startup | at most 60 us | 19.4 us tt, 36.0 us slow, 13.3 us fast | balance, each corner |
| noise | at most 0.7 fF | 0.172 fF (0.066 white, 0.159 flicker) | noise, slow at 70 C, a .noise estimate |
| balance_psrr_mismatch | at most 0.75 % | 0.27 % worst of 30 samples | balance, tt, `--samples 30` |
| balance_spread | at most 1.0 % | 0.75 % one sigma | balance, tt, `--samples 30` |
| sndr | at least 38 dB | 38.4 dB tt, 39.0 dB slow, 40.4 dB fast, no conversion flagged | model, each corner |
| sndr_stretch | at least 42 dB (stretch) | not met, as sndr | model, each corner |
| model_agreement | at most 0.02 | 0.0078 tt (4.050 pF: transistors code 15, count 64; model 15, 65), 0.0078 slow (4.587 pF: 15, 64 against 15, 65), 0 fast (3.548 pF: 15, 64 both) | agreement, each corner |
| logic_bench | 0 failures | 0 in 13539 checks | logic, testbench around the model on the RTL and the gate netlist |
| logic_reset | 0 unknown outputs | 0 | logic (RTL and gate netlist) |
| flow_setup_slack | at least 0 ns | 297.34 ns | flow, slow and fast corners with a 5 % derate |
| flow_hold_slack | at least 0 ns | 0.15 ns | flow, slow and fast corners with a 5 % derate |
| flow_violations | 0 | 0 | flow, routed block |

The sndr row is met with the bench's fixed seed by 0.4 dB at tt. An earlier
model gave down to 37.9 dB at tt with other seeds, so the margin is thin
(doc/notes/sndr-margin.md), and the present model has not been run over
seeds. The power figure takes the analog supply charge up to ready and, for
the idle rest of the frame, the supply current of the clk period before
start. The logic's share is OpenSTA's average over the run up to ready,
which bounds it from above. Outside the row's conditions the conversions of
the same CI run take 0.54 to 0.68 uW at the slow corner and 1.72 to
1.93 uW at the fast corner (2.0 to 5.8 pF).

The project's own rows hold the phase detector, the start-up and restart,
the valley count and the sensors outside the span.

| Row | Limit | Figure | Run |
|---|---|---|---|
| pd_unclocked | 0 | 0 tt, 0 slow, 0 fast | edges, each corner |
| pd_sar_errors | 0 | 0 at each corner | edges, each corner |
| pd_sar_margin | at least 2 ns | 15.8 us tt, 1.89 us slow, 15.8 us fast | edges, each corner |
| pd_dead_zone | at most 100 ns | 3.73 ns tt, 14.9 ns slow, 3.72 ns fast | edges, each corner |
| pd_crossing_slip | 0 | 0 at each corner | edges, each corner |
| pd_extra_peak, pd_missing_peak | 1 | 1 at each corner | edges, each corner |
| startup_time | at most 60 us | 19.4 us tt, 36.0 us slow, 13.3 us fast | startup, each corner |
| sar_restart | at most 1 mV | 2.0e-5 mV tt, 2.1e-5 mV slow, 2.2e-5 mV fast | restart, each corner |
| valley_count | 0 | 0 in every whole conversion above | conversion, each corner, 2.0 and 5.0 pF |
| span_open | range at count 0, or fault | range, count 0 (slip_s in the pass, ready 0.62 ms after start) | span, tt, 0.2 pF, `signoff run signoff/span.toml` |
| span_below | range at count 0, or fault | range, count 0 (slip_s in the pass, ready 0.65 ms after start) | span, tt, 1.0 pF |
| span_above | range at count 128, or fault | range, code 31, count 128 (slip_r after 30 counted decisions, ready 1.78 ms after start) | span, tt, 7.0 pF |
| span_far_above | range at count 128, or fault | range, code 31, count 128 (slip_r in the pass, ready 1.14 ms after start) | span, tt, 8 pF |
| span_shorted | fault, or range at count 0 | fault after the first SAR time-out (ready 0.37 ms after start) | span, tt, sensor shorted to vss |

The edges bench judges eight SAR trials as the logic takes them at the third
sensor valley. In four the third peaks lie 3.7 and 29.8 ns apart each way, in
two a slip falls within the first three peaks each way, and two MSB trials
take the slow corner's periods of a 1.5 and a 6.5 pF sensor against the
code-16 reference. Trials whose third peaks lie under 20 ns apart may be
decided either way. pd_sar_margin is the time for which pd_q, slip_r and
slip_s have been steady at the third sensor valley.

## 2 Sources

The tree holds one block a file.

| Path | Contents |
|---|---|
| circuits/cco.sp | one ring: long-channel conversion inverter, charge and sense transmission gates for two loads, reset clamps, Schmitt trigger, loop inverters, enable NAND |
| circuits/cap_dac.sp | reference load (1.5 pF base, 160 fF binary units, 80 fF SAR offset, 300 fF step) and the sensor-side replica branches |
| circuits/ring_pair.sp | both rings, the array, the 4.0 pF test MIM and a replica on each sensor-ring load, whose step branch follows step_s |
| circuits/phase_detector.sp | own transistor cells, 198 transistors: a phase generator on each ring, phase-frequency pair, decision flop on the sensor peak, slip flops, step-retiming flops for both rings |
| circuits/riccap_core.sp | ring pair, phase detector and the kit buffers to and from the logic |
| layout/ring_pair.tcl | Magic script that draws the ring pair from the kit's generators |
| rtl/riccap_ctrl.sv | conversion control: FSM, SAR register, sensor valley counters on ring_clk, reference valley flag on ring_clk_r, slip and run-length checks, synchronisers, time-outs |
| rtl/riccap_cosim.sv | riccap_ctrl wrapped for ngspice's d_cosim |
| model/riccap_model.sv | real-number model of riccap_core, its parameters read from a file that the model bench writes |
| flow/ | riccap_ctrl through the stock OpenROAD flow: configuration, constraints and the script that reports slack and violations |
| benches/ | ngspice decks (conversion, balance, startup, edges, noise) and their post scripts |
| tests/ | unit tests of the measurement code, logic testbenches, planted faults |
| tools/ | Yosys synthesis and OpenSTA power scripts of the logic, the crossing-corner runs, the layout plot, the datasheet's tables and plots, the transfer curve |
| signoff/ | sign-off configurations (riccap.toml for every locked row, span.toml for the sensors outside the span, ring_pair.toml for the drawn pair), the locked limits and the open list |
| doc/ | design review findings, the crossing-corner table and notes on design failures |

## 3 Benches

The benches below are run by sign-off at every corner that their rows name.
Each simulation runs on one thread. The times of the conversion, span and
agreement benches are those of the CI run of section 1, where seven to ten
runs shared the eight cores. The others were taken with /usr/bin/time under
a similar load. A run's time grows with the load (section 4 gives the
typical conversion on an idle machine).

| Bench | Kind | Prints | CPU time |
|---|---|---|---|
| conversion | deck, csense, test_mode and shorted parameters, logic in d_cosim | error_ff, test_error_pct, power_uw, time_ms, code, count, valley_mismatch, flag_below, flag_above | 18 to 27 minutes at tt and fast, 24 to 31 minutes at slow |
| span | the conversion deck for the sensors outside the span, in signoff/span.toml | flag_below, flag_above | 2 to 14 minutes |
| agreement | command, one conversion with the residue at half a step on the transistors, then the model at the same input with its jitter off | frac_error, both codes, counts and readings | 21 to 29 minutes |
| model | command, ring pair characterised at the corner (periods at three loads, step, start, duty, the noise deck), then 1000 model conversions of a 4.0 pF, 280 fF peak-to-peak 3 Hz sine | sndr_db, flagged, mean_reading_pf, the model's parameters | 54 to 71 seconds |
| balance | deck, ring pair at each corner's 4.0 pF code and step weight, supply moved to 1.6 and 1.95 V | ratio_pct, psrr_pct, startup_us, sar_offset_ff | 0.7 to 1.5 minutes on the schematic, 6 to 7 minutes on the extracted pair |
| startup | deck, ring pair released from reset at the corner's 4.0 pF code | startup_us | 4 to 8 seconds |
| restart | deck, ring pair at 6.5 pF and code 31 stopped at each ring's peak edge, levels after one clk period of reset | restart_residue_mv | 9 to 13 seconds |
| edges | deck, phase detector driven by ring-like edges: eight SAR trials judged as the logic takes them, delta-sigma runs through zero, an extra and a missing peak | unclocked_changes, dead_zone_ns, sar_errors, sar_margin_ns, decision_delay_ns, slip figures | 5 minutes |
| noise | deck with .noise of the loaded conversion stage, white and 1/f parts referred apart through the ring's period at 4.5 and 4.7 pF | input_noise_ff, period_slope_ns_per_ff | under 1 minute |
| logic | command, self-checking testbench of riccap_ctrl around the model and reset test, each on the RTL and the gate netlist in Icarus | failures, reset_unknowns | 5 seconds |
| flow | command, riccap_ctrl through the stock OpenROAD flow on two threads, timed at the slow and fast corners | setup_slack_ns, hold_slack_ns, violations | 4 minutes |

The conversion deck runs the gate netlist of riccap_ctrl in Icarus through
d_cosim, and OpenSTA takes the logic's power from that run's activity dump.
It runs at the simulator's default tolerances with every time step held to
20 ns, because longer steps shorten the ring periods by up to 15 %
(doc/notes/ring-period-step-size.md). The code models in the deck make
ngspice lower its truncation tolerance trtol from 7 to 1, and the deck keeps
that, because restoring 7 moves the period ratio by 0.05 to 0.11 %
(doc/notes/conversion-cpu.md). Ten times tighter tolerances gave the same
code at every corner and the same count at tt and slow, one count less at
fast (doc/notes/conversion-tolerance-check.md). The run stops when ready
rises. Every conversion, agreement and span run ends by itself, within a
90-minute limit that only a stalled run would reach.

Three planted faults run in CI, each a patch applied to a copy of the tree:
a Schmitt trigger without hysteresis (caught by startup_time), the 300 fF
step drawn at the unit's size (caught by sndr, the model bench then flags
about half of its conversions and gives about 10 dB), and the last skipped
delta-sigma decision counted (caught by logic_bench). signoff/ring_pair.toml
carries the fourth, a test unit left off its plate net, caught by LVS.

## 4 Use

`make` builds the logic and runs one 4.0 pF conversion at the typical corner
to its end, printing its reading. On an idle machine it took 21.2 CPU
minutes (/usr/bin/time, 1272 s user and 21.4 minutes of wall time, code 15,
count 42), against the 12 planned. `make
layout` draws the ring pair into build/layout/ring_pair.gds, and `make
layout-plot` redraws doc/ring_pair_layout.png from it. `make logic` runs the
logic testbenches, and `make flow` takes riccap_ctrl through the OpenROAD
flow. `make transfer-curve` runs the model over 1.5 to 6.5 pF at each corner
and collects the transistor points that have been run into
doc/transfer_curve.md, and `make transfer-curve-run` starts the missing
transistor points, four at a time (many CPU hours, outside CI). `make
datasheet-plots` redraws doc/plots from the run tables in doc/data, which
tools/datasheet_tables.py writes from sign-off run folders. `make crossings`
runs the start-up, balance and edges benches at the corner crossings that
the specification's ranges allow and writes doc/crossings.md. `make test`
builds everything, runs the unit tests and the logic testbenches, and runs
sign-off. CI runs `bash .ci/run`, which builds, tests and runs sign-off in a
clean clone and prints `signoff/pending`. It takes its parallel jobs from
`nproc`, and four clean-clone runs with an empty HOME took 68, 77, 61 and 71
minutes on 8 cores.

The project needs the sign-off tool `signoff`, installed on the machine; it is
not part of this tree. `signoff run signoff/riccap.toml` judges every row of
the specification and ends with one verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenSTA, OpenROAD with its stock flow scripts under FLOW_HOME,
Magic, KLayout's Python module (under PYTHON_EXE, for the plots only) and the
sky130A PDK under PDK_ROOT. pytest is installed by `.ci/run` into a virtual
environment under build/. The datasheet is doc/datasheet.md.

## 5 Layout

layout/ring_pair.tcl draws the ring pair in Magic from the kit's device
generators. The two rings are mirror images about the vertical axis, and the
sensor's replica branches mirror the reference array's branches. Each bit
owns whole columns of a 14 by 6 grid of 160 fF units under its switches,
with 51 dummy units around them, and the two load nodes run down the axis
between vss shields. Every MIM has its top plate on the switched or sensing
node and its metal-3 bottom plate on vss. The 4.0 pF test capacitor is four
22.21 um units, because the generator draws at most 30 um a side.

The following table gives the drawn pair's checks from `signoff run
signoff/ring_pair.toml`.

| Check | Result |
|---|---|
| DRC | clean in the kit's KLayout deck and Magic's full rules; density and antenna rules not run |
| LVS | matched, 249 devices, dummy MIMs dropped as shorted |
| Extraction | capacitance only, 5.4 pF of wiring in all |
| Area | 0.148 mm2 |
| Planted fault | a test unit left off its plate net, caught by LVS |

The extracted rings run about 15 % slower than the schematic's, from the
wiring on the load, stage and trigger nodes (doc/notes/trigger-node-wiring.md).
At the slow corner and 6.5 pF the extracted sensor ring's period is 49.9 us
(44.3 us on the schematic), inside the plan's 55 us and the SAR and
delta-sigma time-outs (one transient of the balance deck's circuit on each,
step off; no whole conversion was run on the extracted pair).
The extraction also adds about 7.4 fF between the plates of every 8.8 um
unit, 4.6 % of its value (doc/notes/mim-extraction-overlap.md), so the
extracted pair balances at 96.4 to 96.9 % instead of 99.9 %. The models
configuration therefore still simulates the schematic pair, as listed in
`signoff/pending`.

![Ring pair layout](doc/ring_pair_layout.png)

## 6 Status

The whole converter works on the transistors with the control logic in the
loop, and CI runs every whole conversion to its end, so every row of the
specification is judged there. In the CI run of section 1 every conversion
reads within 2.3 fF: 2.0, 5.0 and 5.8 pF and TEST mode at each corner, and
4.0 pF at the typical corner. The TEST-mode readings lie within 0.06 % of the
test capacitor. The open sensor, 1.0 pF, 7.0 pF, 8 pF and the shorted sensor
each end with range at the right end or with fault. The ring pair is drawn,
DRC-clean and matched, and meets its supply row on the extraction. The
real-number model takes its parameters from the ring pair at each corner and
meets the SNDR row. riccap_ctrl is routed by the stock flow with no
violation and positive slack at the slow and fast corners.

A whole conversion still costs more than the 12 CPU minutes planned on an
idle machine (section 4). The detector without counters took 268 transistors
out of the core. Restoring the truncation tolerance that the code models
lower, a 40 ns step ceiling and bypass would each save a sixth to a third,
but each moves the period ratio by several times the third of a count that
a reading allows, so none is used (doc/notes/conversion-cpu.md).

The transfer curve in doc/transfer_curve.md was run on the detector with
counters and has not been run again. The extraction's MIM excess keeps the
models configuration on the schematic pair, which carries no wiring, and the
drawn wiring's imbalance on the sensor node is not measured yet. Every open
item stands in `signoff/pending`, which CI prints.
