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
    Cbase + array + step ──TG── reference ring ─┘  slip, ring_clk ▶     │        fault range bitstream
              ▲                                                        │
              └────────────────── code, sar, dsm, en ◀─────────────────┘

## 1 Results

Every figure below comes from a transistor-level schematic (kit devices,
estimated junction areas and wire loads, no layout yet), simulated with
`signoff sim signoff/riccap.toml BENCH --corner CORNER` on this tree. The
conversion figures come from one whole 10 ms frame with the logic in the loop.
Rows that miss, or are not run yet, stand in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| balance_psrr | at most 0.75 % | 0.0013 % tt, 0.40 % slow, 0.36 % fast | balance, each corner |
| balance_psrr_mismatch | at most 0.75 % | 0.48 % worst of 30 samples | balance, tt, 30 mismatch samples |
| balance_spread | at most 1.0 % | 0.73 % one sigma | balance, tt, 30 mismatch samples |
| ring_startup | at most 60 us | 19.6 us tt, 39.7 us slow, 13.3 us fast | balance, each corner |
| noise | at most 0.7 fF | 0.137 fF (0.053 white, 0.127 flicker) | noise, slow at 70 C, a .noise estimate |
| power | at most 1.5 uW | 0.54 uW (0.40 analog, 0.15 logic) | conversion, tt, 4.0 pF |
| function_typical | within 40 fF | +1.0 fF (code 15, count 43, ready after 2.75 ms) | conversion, tt, 4.0 pF |
| reading_accuracy | within 9 fF | +3.3 fF at 5.0 pF; +119.8 fF at 2.0 pF, where a slip clipped the count | conversion, tt, 2.0 and 5.0 pF |
| function_range | within 58 fF | +1.1 fF (code 26, count 60) | conversion, tt, 5.8 pF |
| test_reading | within 3 % | -2.49 % at tt (count clipped by a slip, see section 5) | conversion, tt, TEST mode |
| logic_reset | 0 unknown outputs | 0 | logic (RTL and gate netlist) |

## 2 Sources

The tree holds one block a file.

| Path | Contents |
|---|---|
| circuits/cco.sp | one ring: long-channel conversion inverter, charge and sense transmission gates for two loads, reset clamps, Schmitt trigger, loop inverters, enable NAND |
| circuits/cap_dac.sp | reference load (1.5 pF base, 160 fF binary units, 80 fF SAR offset, 300 fF step) and the sensor-side replica branches |
| circuits/ring_pair.sp | both rings, the array, the 4.0 pF test MIM and a replica on each sensor-ring load |
| circuits/phase_detector.sp | third-peak SAR comparison, delta-sigma phase and retiming flops, slip detector, from kit cells |
| circuits/riccap_core.sp | ring pair, phase detector and the kit buffers to and from the logic |
| rtl/riccap_ctrl.sv | conversion control: FSM, SAR register, ring_clk-domain counters, synchronisers, time-outs |
| rtl/riccap_cosim.sv | riccap_ctrl wrapped for ngspice's d_cosim |
| benches/ | ngspice decks (conversion, balance, noise) and their post scripts |
| tests/ | unit tests of the measurement code, logic testbenches, planted faults |
| tools/ | Yosys synthesis and OpenSTA power scripts of the logic |
| signoff/ | sign-off configuration, the locked limits and the open list |
| doc/ | design review findings and notes on design failures |

## 3 Benches

The benches below are run by sign-off at every corner that their rows name.

| Bench | Kind | Prints | CPU time |
|---|---|---|---|
| conversion | deck, csense and test_mode parameters, logic in d_cosim | error_ff, test_error_pct, power_uw, time_ms, code, count | about 50 minutes with eight runs sharing the machine |
| balance | deck, ring pair at the 4 pF code, supply moved to 1.6 and 1.95 V | ratio_pct, psrr_pct, startup_us, sar_offset_ff | 1 to 2 minutes |
| noise | deck with .noise of the loaded conversion stage, white and 1/f parts referred apart | input_noise_ff | under 1 minute |
| logic | command, reset test of riccap_ctrl in Icarus on the RTL and the gate netlist | reset_unknowns | seconds |

The conversion deck runs the gate netlist of riccap_ctrl in Icarus through
d_cosim, and OpenSTA takes the logic's power from that run's activity dump.
Its simulator tolerances are tight (method=gear, chgtol=1e-16, trtol=1),
because the kit's flops lose their state otherwise (doc/notes).

## 4 Use

`make` builds the logic and runs one 4.0 pF conversion at the typical corner,
printing its reading. `make test` builds everything, runs the unit tests and
the logic testbenches, and runs sign-off. CI runs `bash .ci/run`, which does
the same in a clean clone and prints `signoff/pending`.

The project needs the sign-off tool `signoff`, installed on the machine; it is
not part of this tree. `signoff run signoff/riccap.toml` judges every row of
the specification and ends with one verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with
read_slang, OpenSTA and the sky130A PDK under PDK_ROOT. pytest is installed by
`.ci/run`.

## 5 Status

The whole converter works at the typical corner on the transistors, with the
control logic in the loop. At 4.0, 5.0 and 5.8 pF the readings lie within
3.3 fF of the sensor. The delta-sigma pass balances correctly in every run,
but in 2 of the 6 typical-corner conversions (2.0 pF, and TEST mode) the slip
detector flagged a slip after 29 to 62 decisions, and the count was clipped.
The TEST-mode figure above is such a clipped count. The cause is open
(doc/notes/slip-in-whole-conversion.md). The slow and fast corners of the
conversion rows have not been run yet; CI's run is their first.

Each whole conversion takes about 50 CPU minutes, because the simulator's
tolerances must be tight for the kit's flops to keep their state. CI runs 13
of them and takes about 100 minutes on 8 cores, against an aim of 30. Every
open row, part and fault stands in `signoff/pending`, which CI prints.
