# riccap

riccap is a capacitance-to-digital readout IP on SKY130 for solar-harvested
sensor nodes. It converts a grounded 1.5 to 6.5 pF sensor 100 times per second
within 1.5 uW, from a 1.6 to 1.95 V rail at 0 to 70 C. A sensor ring and a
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
                               ├─ phase detector ── pd_q, fire ─▶ riccap_ctrl ─▶ code count ready
    Cbase + array + step ──TG── reference ring ─┘  slip_r, slip_s ▶     │        fault range bitstream
                                                   ring_clk ─────────▶ │
              ▲                                                        │
              └────────────────── code, sar, dsm, en ◀─────────────────┘

## 1 Results

Every figure below comes from kit transistors with junction areas on every
device, simulated with `signoff sim signoff/riccap.toml BENCH --corner CORNER
--samples 0` on this tree unless its run says otherwise. The ring pair is
drawn and extracted (section 5). ring_pair_psrr is judged on the extraction
and the other rows on the schematic, which carries no wire loads now that the
layout supplies them. The typical-corner conversions were run on the
previous tree, whose schematic carried estimated wire loads of 2 to 19 fF a
net. Every conversion figure comes from one whole frame with the logic in the
loop, whose logic dump, ring outputs and phase-detector outputs were read.
Rows that miss, or are not measured in CI, stand in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | within 40 fF | -1.3 fF (code 15, count 42, ready after 2.75 ms) | conversion, tt, 4.0 pF |
| reading_accuracy | within 9 fF | tt: +0.3 fF at 2.0 pF (code 2, count 77), -1.4 fF at 5.0 pF (code 21, count 59); slow: -1.1 fF at 2.0 pF (code 1, count 50), +2.2 fF at 5.0 pF (code 17, count 83); fast: +0.3 fF at 2.0 pF (code 4, count 57), +1.9 fF at 5.0 pF (code 25, count 93) | conversion, each corner, 2.0 and 5.0 pF |
| function_range | within 58 fF | -1.2 fF (code 26, count 59, ready after 3.55 ms) | conversion, tt, 5.8 pF |
| test_reading | within 3 % | -0.14 % (code 15, count 40) tt; +0.005 % (code 15, count 55) fast | conversion, tt and fast, TEST mode |
| power | at most 1.5 uW | 0.75 uW (0.47 analog, 0.28 logic) | conversion, tt, 4.0 pF |
| balance_psrr | at most 0.75 % | 0.0030 % tt, 0.0033 % slow, 0.029 % fast | balance, each corner |
| ring_pair_psrr | at most 0.75 % | 0.141 % tt, 0.125 % slow, 0.147 % fast | balance, each corner, drawn and extracted pair, `signoff run signoff/ring_pair.toml` |
| ring_startup | at most 60 us | 19.4 us tt, 36.0 us slow, 13.3 us fast | balance, each corner |
| noise | at most 0.7 fF | 0.137 fF (0.053 white, 0.127 flicker) | noise, slow at 70 C, a .noise estimate |
| balance_psrr_mismatch | at most 0.75 % | 0.27 % worst of 30 samples | balance, tt, `--samples 30` |
| balance_spread | at most 1.0 % | 0.75 % one sigma | balance, tt, `--samples 30` |
| logic_reset | 0 unknown outputs | 0 | logic (RTL and gate netlist) |

The conversions at 5.8 pF were not run to the end at slow and fast, nor
TEST mode at slow. Each finished conversion
ended with no slip in the delta-sigma pass, 128 strobes on bit_clk whose
ones sum to count, and both rings at the same number of peaks. The
power figure takes the analog supply charge up to ready and, for the idle
rest of the frame, the supply current of the clk period before start
(6.0 nA). The logic's share is OpenSTA's average over the run up
to ready, which bounds it from above.

The project's own rows hold the phase detector, the start-up and the sensors
outside the span.

| Row | Limit | Figure | Run |
|---|---|---|---|
| pd_unclocked | 0 | 0 tt, 0 slow, 0 fast | edges, each corner |
| pd_dead_zone | at most 100 ns | 7.5 ns tt, 14.9 ns slow, 7.5 ns fast | edges, each corner |
| pd_sar_margin | at least 2 ns | 1.9 us at each corner | edges, each corner |
| pd_crossing_slip | 0 | 0 at each corner | edges, each corner |
| pd_extra_peak, pd_missing_peak | 1 | 1 at each corner | edges, each corner |
| startup_time | at most 60 us | 19.4 us tt, 36.0 us slow, 13.3 us fast | startup, each corner |
| span_open | range at count 0, or fault | range, count 0 (ready at 0.75 ms) | span, tt, 0.2 pF, in CI |
| span_below | range at count 0, or fault | range, count 0 (ready at 0.78 ms) | span, tt, 1.0 pF, in CI |
| span_above | range at count 128, or fault | range, count 128 (slip_r after 30 decisions, ready at 1.91 ms) | span, tt, 7.0 pF, alone with the 75-minute stop (35 CPU minutes); this tree's CI stopped it at 40 minutes |
| span_far_above | range at count 128, or fault | range, count 128 (ready at 1.27 ms) | span, tt, 8 pF, in CI |
| span_shorted | fault, or range at count 0 | fault after the first SAR time-out (ready at 0.47 ms) | span, tt, sensor shorted to vss, in CI |

## 2 Sources

The tree holds one block a file.

| Path | Contents |
|---|---|
| circuits/cco.sp | one ring: long-channel conversion inverter, charge and sense transmission gates for two loads, reset clamps, Schmitt trigger, loop inverters, enable NAND |
| circuits/cap_dac.sp | reference load (1.5 pF base, 160 fF binary units, 80 fF SAR offset, 300 fF step) and the sensor-side replica branches |
| circuits/ring_pair.sp | both rings, the array, the 4.0 pF test MIM and a replica on each sensor-ring load, whose step branch follows step_s |
| circuits/phase_detector.sp | own transistor cells: third-peak SAR comparison, phase-frequency pair, delta-sigma decision and retiming flops for both rings, slip outputs |
| circuits/riccap_core.sp | ring pair, phase detector and the kit buffers to and from the logic |
| layout/ring_pair.tcl | Magic script that draws the ring pair from the kit's generators |
| rtl/riccap_ctrl.sv | conversion control: FSM, SAR register, ring_clk-domain counters, slip and run-length checks, synchronisers, time-outs |
| rtl/riccap_cosim.sv | riccap_ctrl wrapped for ngspice's d_cosim |
| benches/ | ngspice decks (conversion, balance, startup, edges, noise) and their post scripts |
| tests/ | unit tests of the measurement code, logic testbenches, planted faults |
| tools/ | Yosys synthesis and OpenSTA power scripts of the logic, the crossing-corner runs, the layout plot |
| signoff/ | sign-off configurations, the locked limits and the open list |
| doc/ | design review findings, the crossing-corner table and notes on design failures |

## 3 Benches

The benches below are run by sign-off at every corner that their rows name.
CPU times were taken with /usr/bin/time while four to nine runs shared the
eight cores. A run's CPU time grows with the load, by up to 2.5 times
between three and nine runs (doc/notes/conversion-cpu.md).

| Bench | Kind | Prints | CPU time |
|---|---|---|---|
| conversion | deck, csense, test_mode and shorted parameters, logic in d_cosim | error_ff, test_error_pct, power_uw, time_ms, code, count, flag_below, flag_above | 48 to 75 minutes at tt, 4.0 pF; 84 to 114 minutes at slow and fast, 2.0 and 5.0 pF |
| span | the conversion deck for the sensors outside the span | flag_below, flag_above | 3 to 30 minutes alone; the 7.0 pF case passed 40 minutes under CI's load |
| balance | deck, ring pair at each corner's 4.0 pF code and step weight, supply moved to 1.6 and 1.95 V | ratio_pct, psrr_pct, startup_us, sar_offset_ff | 1.5 to 3 minutes on the schematic, 6 to 7 minutes on the extracted pair |
| startup | deck, ring pair released from reset at the corner's 4.0 pF code | startup_us | 4 to 8 seconds |
| edges | deck, phase detector driven by ring-like edges in both modes, with an extra and a missing peak | unclocked_changes, dead_zone_ns, sar_margin_ns, slip figures | 5 minutes |
| noise | deck with .noise of the loaded conversion stage, white and 1/f parts referred apart | input_noise_ff | under 1 minute |
| logic | command, reset test of riccap_ctrl in Icarus on the RTL and the gate netlist | reset_unknowns | seconds |

The conversion deck runs the gate netlist of riccap_ctrl in Icarus through
d_cosim, and OpenSTA takes the logic's power from that run's activity dump.
It runs at the simulator's default tolerances with every time step held to
20 ns, because longer steps shorten the ring periods by up to 15 %
(doc/notes/ring-period-step-size.md). The run stops when ready rises. CI
stops each conversion after five minutes, because it cannot end within CI's
time, and gives the out-of-span cases, which end sooner, 75 minutes.

## 4 Use

`make` builds the logic and runs one 4.0 pF conversion at the typical corner,
printing its reading; it takes 50 to 75 CPU minutes. `make layout` draws
the ring pair into build/layout/ring_pair.gds, and `make layout-plot` redraws
doc/ring_pair_layout.png from it. `make test` builds
everything, runs the unit tests and the logic testbenches, and runs
sign-off. `make crossings` runs the start-up, balance and edges benches at the
corner crossings that the specification's ranges allow and writes
doc/crossings.md. CI runs `bash .ci/run`, which builds, tests and runs
sign-off in a clean clone and prints `signoff/pending`.

The project needs the sign-off tool `signoff`, installed on the machine; it is
not part of this tree. `signoff run signoff/riccap.toml` judges every row of
the specification and ends with one verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenSTA, Magic, KLayout's Python module (under PYTHON_EXE, for the
plot only) and the sky130A PDK under PDK_ROOT. pytest is installed by
`.ci/run` into a virtual environment under build/.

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
The extraction also adds about 7.4 fF between the plates of every 8.8 um
unit, 4.6 % of its value (doc/notes/mim-extraction-overlap.md), so the
extracted pair balances at 96.4 to 96.9 % instead of 99.9 %. The models
configuration therefore still simulates the schematic pair, as listed in
`signoff/pending`.

![Ring pair layout](doc/ring_pair_layout.png)

## 6 Status

The whole converter works on the transistors with the control logic in the
loop. At the typical corner the 2.0, 4.0, 5.0 and 5.8 pF conversions and the
TEST-mode conversion read within 1.4 fF, and at the slow and fast corners the
2.0 and 5.0 pF conversions read within 2 fF. The open sensor, 1.0 pF, 7.0 pF,
8 pF and the shorted sensor each end with range at the right end or with
fault. The ring pair is drawn, DRC-clean and matched, and meets its supply
row on the extraction.

A whole conversion costs 48 to 75 CPU minutes at the typical corner, against
the 10 minutes planned, because half the time points sit at the 20 ns step
ceiling, the other half follow ring edges, and the phase detector holds most
of the transistors. CI therefore stops each conversion after five minutes,
so the conversion rows give no figure in CI and stand in `signoff/pending`
with the figures above. The extraction's MIM excess keeps the models
configuration on the schematic pair. Every open row, part and fault stands in
`signoff/pending`, which CI prints.
