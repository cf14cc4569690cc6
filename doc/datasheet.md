# riccap datasheet

riccap is a capacitance-to-digital readout IP on SKY130 for solar-harvested
sensor nodes. It converts a grounded sensor of 1.5 to 6.5 pF at typical MIM
capacitance (1.68 to 5.91 pF at every MIM corner, with range set within one
count of either end, Section 5) 100 times per second within 1.5 uW, from a
1.6 to 1.95 V rail at 0 to 70 C. A sensor ring and a reference ring, both
capacitance-controlled oscillators, are compared by a flip-flop phase
detector. A 5-bit SAR pass on a binary MIM array and a 128-cycle incremental
delta-sigma pass on a 300 fF step balance the reference against the sensor,
so supply drift cancels at balance.

Every figure in this datasheet names its run. Figures marked *schematic* come
from kit transistors with junction areas on every device, with the control
logic in the loop where a whole conversion is run. Figures marked *extracted*
come from the drawn ring pair, and figures marked *model* from the real-number
model of Section 7. Commands are given once in Section 4.1.

## 1 Block diagram

The sensor and the reference ring are identical. The reference ring's load is
the 1.5 pF base, the binary array and the step, and the sensor ring carries a
replica of every array branch without its capacitor.

    sensor ──TG┐                                          clk start rst_n test
    Ctest ───TG┴─ sensor ring ─┐                                 │
                               ├─ phase detector ── pd_q ───────▶ riccap_ctrl ─▶ code count ready
    Cbase + array + step ──TG── reference ring ─┘  slip_r, slip_s ▶    │         fault range bitstream
                                                   ring_clk ─────────▶ │
                                                   ring_clk_r ───────▶ │
              ▲                                                        │
              └────────────────── code, sar, dsm, en ◀─────────────────┘

## 2 Pins

The IP has the pins below. Inputs are sampled on clk through two-flop
synchronisers.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| sensor | analog | sensor electrode, the other plate on vss |
| clk | input | 32.768 kHz control clock |
| rst_n | input | asynchronous reset, low active |
| start | input | rising edge requests a conversion, ignored while busy |
| test | input | replaces the sensor by the on-chip 4.0 pF test capacitor, sampled at start |
| busy | output | conversion running |
| ready | output | new result held, until the next start |
| code[4:0] | output | SAR code |
| count[7:0] | output | ones in the 128 counted delta-sigma decisions, 0 to 128 |
| range | output | the sensor lies outside the span, and count is clipped to the end it left by (Section 3.4) |
| fault | output | a ring stopped, slips of both rings in one SAR step, or a lost or extra ring edge in the delta-sigma pass (Section 3.4) |
| bitstream, bit_clk | output | raw delta-sigma decision and its strobe, exactly the 128 counted decisions |

## 3 Operation

### 3.1 Reading

The reading is

    C = Cbase + code * Clsb + count / 128 * Cstep

with each term at its MIM's value at the process corner: Cbase 1.5 pF, Clsb
160 fF and Cstep 300 fF at typical MIM. A host that does not know the corner
uses the typical values, and the TEST-mode reading of Section 6 trims the
gain.

### 3.2 Conversion

A rising edge on start begins the SAR pass. Each of its five steps holds both
rings in reset for one clk period with the trial code and the 80 fF SAR
offset set and then releases them together. At each sensor peak the phase
detector takes pd_q, which is 1 if the reference holds a peak that no sensor
peak has answered, and holds it for the sensor period, in SAR steps as in
the delta-sigma pass. A second peak of one ring with no peak of the other
between them sets slip_r or slip_s. The logic counts sensor valleys on
ring_clk and takes pd_q, slip_r and slip_s at the third. The following table
gives the SAR decision.

| slip_r | slip_s | Trial bit |
|---|---|---|
| 1 | 0 | kept, the reference made its third peak first |
| 0 | 1 | dropped |
| 0 | 0 | kept if pd_q is 1 |
| 1 | 1 | none, the conversion ends with fault |

A SAR step or the delta-sigma pass ends only once the reference ring has
also made a valley, seen on ring_clk_r, because an open sensor reaches its
third valley before the reference's first. After the fifth SAR step the
delta-sigma pass restarts both rings at the final code, and the 300 fF step
follows each decision at the reference's next valley. The first eight decisions are not counted, the
next 128 are counted and strobed on bit_clk, and ready rises when the pass
ends. The rings are stopped and their loads clamped to vss between
conversions.

The ring-domain results reach clk through two-stage synchronisers, whose
second stage runs on the falling clk edge. The ring-domain reset is released
on the falling clk edge of each load period, while the rings are stopped, so
the release cannot meet a ring edge.

### 3.3 Timing

The following table gives the time from the start edge to ready in whole
transistor conversions, from the CI run of Section 4.1 and, for 4.0 pF at
the slow and fast corners, from single runs of the same deck. The
conversion time grows with the sensor and with the slower rings of the slow
corner.

| Sensor | tt | slow | fast |
|---|---|---|---|
| 2.0 pF | 1.78 ms | 3.12 ms | 1.32 ms |
| 4.0 pF | 2.69 ms | 5.10 ms | 1.93 ms |
| 5.0 pF | 3.06 ms | 5.93 ms | 2.14 ms |
| 5.8 pF | 3.52 ms | 6.72 ms | 2.30 ms |
| TEST mode | 2.69 ms | 5.53 ms | 1.69 ms |

A conversion must be started at most once per 10 ms frame. The SAR time-out
is 9 clk periods a step, so a third sensor valley is accepted up to 244 us
after the release, against 220 us for the slowest in-span ring (55 us
period). The delta-sigma time-out is 266 periods, and the longest conversion
takes 320 clk periods (9.77 ms).

### 3.4 Out-of-span sensors and faults

A sensor outside the span ends with range set and count at the end it left
by, or with fault set. The following table gives the conditions that end a
conversion early.

| Condition | Result |
|---|---|
| SAR step with slip_r and slip_s both set | fault |
| time-out with no reference valley seen | fault |
| time-out with no sensor valley for 4 clk periods (122 us) | fault |
| time-out while sensor valleys still arrive, a sensor too slow for the frame | range, code 31, count 128 |
| slip_r in the delta-sigma pass, every decision before it 1 | range, count 128 |
| slip_s in the delta-sigma pass, every decision before it 0 | range, count 0 |
| any other slip in the delta-sigma pass | fault |
| run of one sign longer than twice the longest earlier run of that sign plus two | fault |

A lost or extra ring edge moves the phase by a whole period. The last two
rows catch it, since the loop often pulls the phase back with no slip.

The following table gives the sensors that were converted outside the span.

| Sensor | Result | Run |
|---|---|---|
| open (0.2 pF) | range, count 0, ready 0.62 ms after start | span, tt, schematic |
| 1.0 pF | range, count 0, ready 0.65 ms after start | span, tt, schematic |
| 7.0 pF | range, code 31, count 128 (slip_r after 30 counted decisions), ready 1.78 ms after start | span, tt, schematic |
| 8 pF | range, code 31, count 128, ready 1.14 ms after start | span, tt, schematic |
| shorted to vss | fault after the first SAR time-out, ready 0.37 ms after start | span, tt, schematic |

rst_n is asynchronous and returns every output to zero in any state, a start
while busy is ignored, and test is sampled only at start. The logic
testbench covers each of these around the model (logic_bench in Section 4.2).

## 4 Electrical characteristics

### 4.1 Runs

The figures come from the sign-off benches, run by `signoff sim
signoff/riccap.toml BENCH --corner CORNER --samples 0` on the schematic ring
pair, or by `signoff run` in CI. The figures below are those of one CI run
in a clean clone, which ran every whole conversion to its end (68 minutes
on 8 cores, and the same figures in 77 minutes in a second run). The noise
row comes from a third clean-clone run (61 minutes on 8 cores), after the
noise referral moved to the ring's dT/dC, which gave every other row the
same figure. The logic dump of each conversion was read for its 128
strobes, its count of pd_q at the valley edges and the absence of slips in
the delta-sigma pass, and its raw file for full ring swings and pd_q
changing only just after a sensor peak. The corners are tt (1.8 V, 27 C), slow (ss,
1.6 V, 0 C, MIM and resistors high) and fast (ff, 1.95 V, 70 C, MIM and
resistors low).

### 4.2 Specification rows

The following table gives each row of the specification with its limit and
its figure at each corner.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| function_typical, 4.0 pF | within 40 fF | -1.3 fF | | | schematic, conversion |
| reading_accuracy, 2.0 pF | within 9 fF | +0.3 fF | -1.1 fF | -1.7 fF | schematic, conversion |
| reading_accuracy, 5.0 pF | within 9 fF | -1.4 fF | +2.2 fF | +1.9 fF | schematic, conversion |
| function_range, 5.8 pF | within 58 fF | -1.2 fF | -0.6 fF | -0.6 fF | schematic, conversion |
| test_reading | within 3 % | +0.031 % | -0.053 % | +0.005 % | schematic, conversion in TEST mode |
| balance_psrr | at most 0.75 % | 0.0030 % | 0.0033 % | 0.029 % | schematic, balance |
| ring_pair_psrr | at most 0.75 % | 0.141 % | 0.125 % | 0.147 % | extracted, balance |
| balance_psrr_mismatch | at most 0.75 % | 0.27 % worst of 30 | | | schematic, balance, 30 samples |
| balance_spread | at most 1.0 % | 0.75 % | | | schematic, balance, 30 samples |
| ring_startup | at most 60 us | 19.4 us | 36.0 us | 13.3 us | schematic, balance |
| noise | at most 0.7 fF | | 0.172 fF at 70 C (0.066 white, 0.159 flicker) | | schematic, noise (.noise estimate) |
| power, 4.0 pF | at most 1.5 uW | 0.77 uW | | | schematic, conversion at 1.8 V |
| sndr | at least 38 dB | 38.4 dB | 39.0 dB | 40.4 dB | model |
| sndr_stretch | at least 42 dB | 38.4 dB | 39.0 dB | 40.4 dB | model, not met |
| model_agreement | at most 0.02 | 0.0078 | 0.0078 | 0 | schematic and model, agreement |
| logic_bench | 0 failures | 0 in 13539 checks | | | logic testbench around the model, RTL and gate netlist |
| logic_reset | 0 unknown outputs | 0 | | | Icarus, RTL and gate netlist |
| flow_setup_slack | at least 0 ns | 297.34 ns | | | OpenROAD, slow and fast corners, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.15 ns | | | OpenROAD, slow and fast corners, 5 % derate |
| flow_violations | 0 | 0 | | | OpenROAD, routed block |

The following table gives the power of the same conversions at each corner.
Only the typical corner at 4.0 pF is a row of the specification. The 4.0 pF
figures at slow and fast come from single runs of the same deck.

| Sensor | tt | slow | fast |
|---|---|---|---|
| 2.0 pF | 0.69 uW | 0.54 uW | 1.72 uW |
| 4.0 pF | 0.77 uW | 0.61 uW | 1.85 uW |
| 5.0 pF | 0.81 uW | 0.65 uW | 1.89 uW |
| 5.8 pF | 0.86 uW | 0.68 uW | 1.93 uW |

The sndr row holds with the model bench's fixed seed. An earlier model gave
down to 37.9 dB at tt with other seeds, and the present one has not been run
over seeds.

### 4.3 Curves

The reading error against the sensor is shown for the model at each corner
over 1.5 to 6.5 pF, with the whole transistor conversions that were run
(doc/transfer_curve.md). Crosses mark model points that set range.

![Reading error against sensor](plots/transfer_error.png)

The balance ratio at each corner's 4.0 pF code stays within 0.04 % over the
supply range.

![Balance ratio against supply](plots/balance_supply.png)

The 30-sample mismatch run at the typical corner spreads the balance ratio by
0.75 % one sigma about 100.02 %.

![Balance ratio under mismatch](plots/balance_mismatch.png)

The noise of the loaded conversion stage at the slow corner and 70 C is a
white floor and a 1/f part, each fitted to the .noise spectrum and referred
to the input separately. The period jitter is referred through the ring's
dT/dC, 4.31 ns/fF at 4.5 pF, which is below T/C because part of the period
does not follow the load (noise, slow at 70 C).

![Stage noise spectrum](plots/noise_spectrum.png)

The model's output over 1000 conversions of a 4.0 pF sensor with a 280 fF
peak-to-peak 3 Hz sine shows the harmonics of the quantisation error of the
128-cycle pass.

![Model output spectrum](plots/model_spectrum.png)

## 5 Span

The span follows the MIM values at the corner. The following table gives the
lowest and highest readings that the array and the step can balance, from
the drawn MIM sizes with each corner's capacitance per area and edge.

| Corner | Cbase | Clsb | Cstep | Span |
|---|---|---|---|---|
| tt | 1.500 pF | 160.0 fF | 299.9 fF | 1.50 to 6.76 pF |
| slow (MIM high) | 1.684 pF | 182.2 fF | 339.6 fF | 1.68 to 7.67 pF |
| fast (MIM low) | 1.326 pF | 139.4 fF | 262.8 fF | 1.33 to 5.91 pF |

The full 1.5 to 6.5 pF range therefore holds at typical MIM, and 1.68 to
5.91 pF holds at every corner. A count of 0 or 128 sets range, so a sensor
within one count (Cstep / 128, 2.3 fF at typical) of either end is flagged:
1.5 pF at tt ends with range and count 0 (conversion, tt, 1.5 pF,
schematic), while 6.5 pF reads -2.5 fF (code 30, count 84). Outside the
span of their corners, 1.5 pF at slow ends with range and count 0 and 6.5 pF
at fast with range and count 128; 6.5 pF at slow reads -2.7 fF and 1.5 pF at
fast +0.1 fF (conversion, schematic, doc/transfer_curve.md). A range switch
for larger sensors is not part of this IP.

## 6 TEST mode and gain trim

With test high at start, the sensor ring converts the on-chip 4.0 pF test
capacitor, four 22.21 um MIM units in parallel, in place of the sensor. The
host reads code and count, or the raw bitstream with bit_clk. The test
capacitor and the array are MIMs of the same layer, so a TEST reading taken
with the nominal term values reads close to 4.0 pF at every MIM corner, and
its departure from 4.0 pF is the converter's own gain error at that die's
balance (ring mismatch, 0.75 % one sigma in the mismatch run). Dividing later
readings by the TEST reading over 4.0 pF trims that error at one point. The
trim cannot see the MIM corner itself. A reading taken with nominal term
values is scaled by the ratio of nominal to actual MIM capacitance, about
-11 % to +13 % over the corners (Section 5), while the rows of Section 4.2 take
each term at its corner value. Section 4.2 gives the TEST-mode
readings against the test capacitor's value at each corner.

## 7 Model

model/riccap_model.sv is a real-number SystemVerilog model of the core, for a
chip's own simulations with rtl/riccap_ctrl.sv. Each ring is a period
generator, T = t0 + k C + k2 C^2, with its start from the clamped state, its
duty and its period jitter. The step is a capacitance added to the reference
load at the reference's valley edge, and the replica's share of it to the
sensor load at the sensor's own valley edge, so its weight follows each
ring's slope. The white part of the jitter is drawn every period and the
flicker part once per delta-sigma pass, from a seeded generator. The phase
detector is the phase-frequency pair with its whole-period range and its
dead zone, and pd_q takes the pair's state just after every sensor peak in
SAR steps and in the pass alike. A second unanswered peak of either ring
sets its slip output.

The model has the core's ports to riccap_ctrl (outputs pd_q, slip_r, slip_s,
ring_clk and ring_clk_r) and one more input, c_sensor, a real in pF that may
move during a conversion. Its parameters are read from a
text file of name and value lines given by the plusarg +riccap_params=FILE.
Without it the model takes typical placeholders. The model bench writes that
file at each corner into its run folder from simulations of the ring pair
(three sensor loads at their codes, the step, start and duty) and from the
noise bench's referral. The following table gives the parameters that it
wrote.

| Parameter | tt | slow | fast |
|---|---|---|---|
| c_base_pf | 1.5 | 1.684 | 1.326 |
| c_unit_pf | 0.16 | 0.1822 | 0.1394 |
| c_step_pf | 0.2999 | 0.3396 | 0.2628 |
| c_sar_pf | 0.08001 | 0.09191 | 0.06909 |
| c_test_pf | 4 | 4.498 | 3.53 |
| sensor_t0_ns | 2608 | 4568 | 1863 |
| sensor_k_ns_per_pf | 3033 | 6495 | 1751 |
| sensor_k2_ns_per_pf2 | -43.3 | -76 | -27.43 |
| ref_t0_ns | 2601 | 4594 | 1834 |
| ref_k_ns_per_pf | 3039 | 6494 | 1768 |
| ref_k2_ns_per_pf2 | -44.3 | -76.87 | -29.68 |
| ref_step_pf | 0.3063 | 0.3472 | 0.2698 |
| sensor_step_pf | 0.008669 | 0.00941 | 0.008794 |
| sensor_start_periods | 1.364 | 1.214 | 1.552 |
| ref_start_periods | 1.361 | 1.211 | 1.545 |
| sensor_duty | 0.1313 | 0.09854 | 0.164 |
| ref_duty | 0.1314 | 0.09872 | 0.1641 |
| pd_delay_ns | 13.3 | 13.3 | 13.3 |
| dead_zone_ns | 7.45 | 14.9 | 7.45 |
| jitter_white_ppm | 77.12 | 79.92 | 80.43 |
| jitter_flicker_ppm | 16.38 | 20.63 | 13.71 |

A testbench can also write the variables below, for disturbances that no
parameter covers. The stall, the upset and the stopped reference act in one
run of each conversion, chosen by hook_run.

| Variable | Default | Effect |
|---|---|---|
| hook_run | 0 | run the hooks act in, 0 for the delta-sigma pass or 1 to 5 for a SAR step |
| stall_peak | 0 | the sensor ring stops after this peak (0 never) |
| upset_peak | 0 | the sensor peak that is disturbed at the phase-frequency pair (0 never) |
| upset_extra | 1 | extra peaks that reach the pair after upset_peak, a quarter period after it and then an eighth apart (0 hides upset_peak from the pair) |
| reference_stopped | 0 | the reference ring never runs |
| shorted | 0 | the sensor ring never runs, in every run |
| idle_level | 1 | level of ring_clk and ring_clk_r while en is low |

With its jitter off, the model gives the transistors' flag at all 63
transistor points of the transfer curve (range at 1.5 pF at tt and slow and
6.0 to 6.5 pF at fast). Of the 57 readings, 20 are within half a count of
the transistors', 24 one count apart, 7 two, 6 three and one four counts
apart (fast, 5.75 pF: +4.2 against -4.0 fF), the model mostly high near the
span's ends; at the agreement bench's inputs it is within one count
(doc/transfer_curve.md). Over 1.5 to 6.5 pF in 10 fF steps its reading stays
within 5.7 fF of the sensor at tt, 6.9 fF at slow and 6.7 fF at fast.

## 8 Layout

The ring pair is drawn by layout/ring_pair.tcl in Magic from the kit's
device generators. The two rings are mirror images about the vertical axis,
each bit's 160 fF units sit in whole columns under its switches with 51 dummy
units around the array, and the two load nodes run down the axis between vss
shields. The drawn pair is DRC-clean, matches its schematic with 249 devices,
and takes 0.148 mm2.

![Ring pair layout](ring_pair_layout.png)

## 9 Open items

The items below are not met, as listed in signoff/pending, which gives each
with its best figure.

| Item | State |
|---|---|
| conversion CPU time | 21.2 CPU minutes a conversion alone on an idle machine (tt, 4.0 pF), against 12 planned; CI still runs every conversion to its end, in 68 and 77 minutes on 8 cores in two runs |
| extracted ring pair in the conversion | the extraction reads every MIM about 4.6 % high, so the models configuration simulates the schematic pair, which carries no wiring, and the drawn pair is judged on its own |
| sndr_stretch | not met, 38.4 to 40.4 dB against 42 dB |
