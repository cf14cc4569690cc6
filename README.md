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

Every figure below comes from a transistor-level schematic (kit devices,
estimated junction areas and wire loads, no layout yet), simulated with
`signoff sim signoff/riccap.toml BENCH --corner CORNER --samples 0` on this
tree. The conversion figures come from one whole frame with the logic in the
loop, whose logic dump, ring outputs and phase-detector outputs were read.
Rows that miss, or are not measured in CI, stand in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | within 40 fF | -1.3 fF (code 15, count 42, ready after 2.75 ms) | conversion, tt, 4.0 pF |
| reading_accuracy | within 9 fF | +0.3 fF at 2.0 pF (code 2, count 77), -1.4 fF at 5.0 pF (code 21, count 59) | conversion, tt, 2.0 and 5.0 pF |
| function_range | within 58 fF | -1.2 fF (code 26, count 59, ready after 3.55 ms) | conversion, tt, 5.8 pF |
| test_reading | within 3 % | -0.14 % (code 15, count 40) | conversion, tt, TEST mode |
| power | at most 1.5 uW | 0.75 uW (0.47 analog, 0.28 logic) | conversion, tt, 4.0 pF |
| balance_psrr | at most 0.75 % | 0.007 % tt, 0.001 % slow, 0.011 % fast | balance, each corner |
| ring_startup | at most 60 us | 19.6 us tt, 36.3 us slow, 13.4 us fast | balance, each corner |
| noise | at most 0.7 fF | 0.137 fF (0.053 white, 0.127 flicker) | noise, slow at 70 C, a .noise estimate |
| balance_psrr_mismatch | at most 0.75 % | 0.25 % worst of 30 samples | balance, tt, 30 mismatch samples, in CI |
| balance_spread | at most 1.0 % | 0.75 % one sigma | balance, tt, 30 mismatch samples, in CI |
| logic_reset | 0 unknown outputs | 0 | logic (RTL and gate netlist) |

The slow and fast corners of the conversion rows were not run to the end.
The mismatch figures come from the clean-clone CI run of this tree. The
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
| startup_time | at most 60 us | 19.6 us tt, 36.3 us slow, 13.4 us fast | startup, each corner |
| span_open | range at count 0, or fault | range, count 0 | conversion, tt, 0.2 pF |
| span_below | range at count 0, or fault | range, count 0 | conversion, tt, 1.0 pF |
| span_above | range at count 128, or fault | range, count 128 (slip_r after about 40 decisions, ready at 1.91 ms) | conversion, tt, 7.0 pF, in CI |
| span_far_above | range at count 128, or fault | range, count 128 (slip_r after 7 decisions, ready at 1.27 ms) | conversion, tt, 8 pF |
| span_shorted | fault, or range at count 0 | fault after the first SAR time-out (ready at 0.47 ms) | conversion, tt, sensor shorted to vss |

## 2 Sources

The tree holds one block a file.

| Path | Contents |
|---|---|
| circuits/cco.sp | one ring: long-channel conversion inverter, charge and sense transmission gates for two loads, reset clamps, Schmitt trigger, loop inverters, enable NAND |
| circuits/cap_dac.sp | reference load (1.5 pF base, 160 fF binary units, 80 fF SAR offset, 300 fF step) and the sensor-side replica branches |
| circuits/ring_pair.sp | both rings, the array, the 4.0 pF test MIM and a replica on each sensor-ring load, whose step branch follows step_s |
| circuits/phase_detector.sp | own transistor cells: third-peak SAR comparison, phase-frequency pair, delta-sigma decision and retiming flops for both rings, slip outputs |
| circuits/riccap_core.sp | ring pair, phase detector and the kit buffers to and from the logic |
| rtl/riccap_ctrl.sv | conversion control: FSM, SAR register, ring_clk-domain counters, slip and run-length checks, synchronisers, time-outs |
| rtl/riccap_cosim.sv | riccap_ctrl wrapped for ngspice's d_cosim |
| benches/ | ngspice decks (conversion, balance, startup, edges, noise) and their post scripts |
| tests/ | unit tests of the measurement code, logic testbenches, planted faults |
| tools/ | Yosys synthesis and OpenSTA power scripts of the logic, the crossing-corner runs |
| signoff/ | sign-off configurations, the locked limits and the open list |
| doc/ | design review findings, the crossing-corner table and notes on design failures |

## 3 Benches

The benches below are run by sign-off at every corner that their rows name.
CPU times were taken with /usr/bin/time while five to nine runs shared the
eight cores.

| Bench | Kind | Prints | CPU time |
|---|---|---|---|
| conversion | deck, csense, test_mode and shorted parameters, logic in d_cosim | error_ff, test_error_pct, power_uw, time_ms, code, count, flag_below, flag_above | 47.8 minutes at tt, 4.0 pF; 3 to 30 minutes for the out-of-span cases |
| balance | deck, ring pair at each corner's 4.0 pF code and step weight, supply moved to 1.6 and 1.95 V | ratio_pct, psrr_pct, startup_us, sar_offset_ff | 1 to 1.5 minutes |
| startup | deck, ring pair released from reset at the corner's 4.0 pF code | startup_us | 4 to 8 seconds |
| edges | deck, phase detector driven by ring-like edges in both modes, with an extra and a missing peak | unclocked_changes, dead_zone_ns, sar_margin_ns, slip figures | 5 minutes |
| noise | deck with .noise of the loaded conversion stage, white and 1/f parts referred apart | input_noise_ff | under 1 minute |
| logic | command, reset test of riccap_ctrl in Icarus on the RTL and the gate netlist | reset_unknowns | seconds |

The conversion deck runs the gate netlist of riccap_ctrl in Icarus through
d_cosim, and OpenSTA takes the logic's power from that run's activity dump.
It runs at the simulator's default tolerances with every time step held to
20 ns, because longer steps shorten the ring periods by up to 15 %
(doc/notes/ring-period-step-size.md). The run stops when ready rises.

## 4 Use

`make` builds the logic and runs one 4.0 pF conversion at the typical corner,
printing its reading; it takes about 50 CPU minutes. `make test` builds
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
read_slang, OpenSTA and the sky130A PDK under PDK_ROOT. pytest is installed by
`.ci/run` into a virtual environment under build/.

## 5 Status

The whole converter works at the typical corner on the transistors, with the
control logic in the loop. The 2.0, 4.0, 5.0 and 5.8 pF conversions and the
TEST-mode conversion read within 1.4 fF, with no slip in the delta-sigma pass
and exactly 128 strobes on bit_clk. The open sensor, 1.0 pF, 8 pF and the
shorted sensor each end with range at the right end or with fault, and so
does 7.0 pF, whose run ends close to CI's 30-minute stop.

A whole conversion costs about 48 CPU minutes at the typical corner, against
the 10 minutes planned, because the 20 ns step ceiling and the phase
detector's 400 transistors set the time. CI's conversion runs are therefore
stopped at 30 minutes, so the conversion rows give no figure in CI and stand
in `signoff/pending`, and the slow and fast corners of the conversion rows
have not been measured. A clean-clone run of `.ci/run` took 78 minutes on
8 cores. Every open row, part and fault stands in
`signoff/pending`, which CI prints.
