=============================
riccap design review findings
=============================

1 Review
========

Before design work the plan was checked against the requirements alone, by
working concrete cases through it by hand. Each finding below was shown by
such a failing case. The plan was fixed before the circuits were drawn up,
and each fix is covered by a bench or a run.

2 Findings
==========

The table gives each failing case, its severity, the fix, and the bench or run
that covers it. A cover marked *open* is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With en low only the long conversion nfet discharges a load. At 5.0 pF,
       typical, SAR step 2, the reference restarts 0.23 V up and fires first
       although 420 fF too large, so the reading is 340 fF high.
     - high
     - An nfet clamp on every load node and array plate, on while en is low,
       identical in both rings.
     - restart bench, ``sar_restart`` (2e-5 mV left after one clk period
       at each corner, rings stopped at a peak edge with 6.5 pF at code 31);
       conversion bench, ``reading_accuracy`` at 5.0 pF (-1.4 fF tt, +2.2 fF
       slow, +1.9 fF fast, outside CI).
   * - 2
     - At cap low the largest reference is 5.91 pF, so a 6.5 pF sensor reads
       590 fF low. At cap high the base is 1.68 pF.
     - high
     - The every-corner function row converts 5.8 pF. The span at each MIM
       corner is stated in the datasheet. Range switching comes later.
     - conversion bench, ``function_range``; ``make transfer-curve``
       (doc/transfer_curve.md), all 63 transistor points run; on the
       transistors 6.0 to 6.5 pF at fast end with range and count 128.
   * - 3
     - Each on-bit adds its switch junction and plate wiring to the reference
       node only, up to 126 fF at code 21.
     - high
     - Replica branches driven by the same code bits on the sensor node and
       on the test capacitor's node, one finger a unit, settling under 0.03 %
       at slow.
     - cap_dac block runs (residual -0.22 fF typical, -0.72 fF slow at code
       21); conversion bench, ``reading_accuracy``; the extracted ring pair is
       *open*.
   * - 4
     - In TEST mode at the slow corner the test capacitor is 4.555 pF while a
       nominal reading gives 4.022 pF. One scale factor for every MIM is wrong
       by 24 fF, because dw moves each size differently.
     - high
     - Every term of the reading takes its own drawn MIM's value at the corner.
     - ``benches/reading.py`` with ``tests/test_reading.py``; conversion bench,
       ``test_reading`` and ``reading_accuracy``.
   * - 5
     - Flicker noise is correlated over the 128 periods, so dividing it by
       sqrt(128) reports 0.34 fF where the flicker part alone is 2.2 fF.
     - high
     - White and 1/f parts are fitted apart, and the 1/f part is referred
       through the conversion window from 0.1 Hz without the sqrt(128).
     - noise bench, ``noise``, with ``tests/test_noise_referral.py``.
   * - 6
     - At ss, 1.6 V, 0 C both devices of a transmission gate are near or below
       threshold at mid-rail, so the gate resistance rises fivefold.
     - high
     - The Schmitt window sits low, with VH at no more than 0.4 VDD.
     - cco block runs (gate resistance across the window at slow); conversion
       bench at the slow corner.
   * - 7
     - Both loads start at 0 V with the step connected, so the first decisions
       carry up to -4.2 fF of start error against a 3.0 fF line.
     - medium
     - The first eight decisions of the pass are not counted.
     - conversion bench, ``function_typical`` (-1.3 fF at 4.0 pF, typical);
       the model's residue sweep in doc/transfer_curve.md (worst 5.7 fF tt,
       6.9 fF slow, 6.7 fF fast, against the 9 fF reading budget).
   * - 8
     - The first peak from 0 V depends on the charge current and VH alone, the
       period on both currents and the window. The offset between them is
       37 fF at 6.5 pF, against 60 fF of redundancy.
     - medium
     - The SAR compares third peaks.
     - balance bench, extra figure ``sar_offset_ff`` (3.7 fF typical, -9.3 fF
       slow, +34.1 fF fast, -11.9 to +23.5 fF over the 30-sample mismatch run).
   * - 9
     - Outside the span the phase slips by whole cycles, so an open sensor
       reads 1.66 pF and 8 pF reads 6.63 pF, with no flag.
     - medium
     - A slip detector in the phase detector, count clipped to 0 or 128, and
       the range output.
     - logic testbench (open sensor, 1.0, 7.0 and 8 pF, shorted sensor);
       conversion bench rows ``span_open``, ``span_below``, ``span_above``,
       ``span_far_above`` and ``span_shorted`` at the typical corner.
   * - 10
     - pd_q changes 0.3 to 0.4 ns after the sensor peak edge that also clocked
       the counter, a race that timing analysis cannot see.
     - medium
     - Count and strobe on the sensor valley edge.
     - conversion bench, ``valley_count``: the bench's count of pd_q at the
       valley edges equals count in every whole conversion run (outside CI).
   * - 11
     - With 93 balance runs and a transistor conversion inside the model bench,
       CI takes 45 to 50 minutes.
     - medium
     - PSRR at every corner plus the 30-sample run at typical, a separate
       agreement bench, faults aimed at short benches, rows longest first.
     - CI's own time, printed by ``.ci/run`` (28 minutes on 8 cores in a
       clean clone, with the out-of-span cases in their own configuration).
   * - 12
     - The delta-sigma detector sampled the reference's output level, which is
       high for 10 to 14 % of a period. At the slow corner the loop's lead
       leaves that window at 2.0 pF and below, the step stays off and the
       reference laps the sensor.
     - high
     - A phase-frequency pair, whose unanswered reference peak is taken by a
       flop on the sensor peak and held for the period. Its range is a whole
       period either way.
     - edges bench, ``pd_dead_zone`` and ``pd_crossing_slip`` at every corner;
       conversion bench at every corner.
   * - 13
     - The kit's flops carry no junction areas, and in the whole conversion
       they changed state with clock, data and reset static (slow, 2.0 pF:
       fire fell while en was high).
     - high
     - Own flops with junction areas and a load on every storage node. A
       held flop still flipped in the step where a ring's Schmitt trigger
       began to regenerate, so every keeper is 8 um long and reset clamps
       each closed latch (``doc/notes/pd-flop-upsets-in-long-steps.md``).
     - edges bench, ``pd_unclocked`` at every corner; the conversion's logic
       dump read at each corner.
   * - 14
     - fire reached the logic through two buffers while the decision passed a
       flop and a multiplexer, so a clk edge between them kept a stale bit.
     - high
     - fire is gone (finding 28). The logic takes pd_q and the slips in the
       ring_clk domain at the third sensor valley, half a period after pd_q
       settled, and passes the result to clk through a synchronizer.
     - edges bench, ``pd_sar_margin`` (1.89 us at slow); logic testbench
       cases with the third valley 2 ns before to 1 ns after a clk edge.
   * - 15
     - The count clipped by a majority of the decisions before the slip, so
       7.0 pF clipped to 0.
     - high
     - slip_r and slip_s apart. A reference slip clips to 128 and a sensor
       slip to 0.
     - logic testbench (0.2, 1.0, 1.45, 7.0 and 8 pF); conversion bench rows
       ``span_open``, ``span_below``, ``span_above``, ``span_far_above`` and
       ``span_shorted`` at the typical corner.
   * - 16
     - The post script printed a reading whenever ready rose without fault,
       and the power before ready was checked, so clipped and stalled frames
       passed rows.
     - high
     - No reading, error or power unless ready rose with neither fault nor
       range.
     - ``tests/test_reading.py``, one case for each flag alone.
   * - 17
     - A wildcard pending row hid every met row of the specification.
     - high
     - One pending row for each failing item, with its best figure.
     - ``signoff/pending``.
   * - 18
     - The balance bench used code 15 at every corner, 13 % off balance at
       the slow and fast corners.
     - medium
     - Each corner's balance code and step weight from its MIM values
       (code 15 and 0.333 typical, 12 and 0.380 slow, 18 and 0.628 fast).
     - balance bench, ``balance_psrr`` at every corner.
   * - 19
     - The replica step branch followed the reference's retimed step, so its
       channel charge landed on the sensor's ramp.
     - medium
     - The replica step is retimed on the sensor's own valley (step_s).
     - conversion bench, ``reading_accuracy``.
   * - 20
     - bit_clk also strobed the eight uncounted decisions.
     - medium
     - bit_clk strobes the 128 counted decisions only.
     - logic testbench, strobe count and strobed sum against count in every
       normal conversion.
   * - 21
     - The stand-in core of the logic testbench set pd_q before fire, never
       folded back and started a period early, so faults 14 and 15 passed.
     - medium
     - The real-number model stands in, with the phase-frequency detector,
       pd_q a set delay after each sensor peak, the slips and the first peak
       1.5 periods after en.
     - logic testbench.
   * - 22
     - A whole conversion took over 54 CPU minutes, and CI took 7219 s.
     - medium
     - Own flops at default tolerances, a 20 ns step ceiling, KLU, and a run
       that stops when ready rises. The balance bench stops by count of
       periods, and its step-on run after one period, and the planted fault
       aims at a short start-up bench. Bypass and longer step ceilings were
       tried and not kept. The detector without counters (finding 28) took
       a conversion from 27.7 CPU minutes alone to the figure in the README.
     - README bench table; ``conversion_cpu`` in ``signoff/pending``;
       doc/notes/conversion-cpu.md.
   * - 23
     - With a whole-period detector one lost or extra peak shifts the count
       by tens, or reads as range.
     - high
     - range only if every decision before the slip had its sign, fault
       otherwise. A run of one sign over twice the longest earlier run of that
       sign plus two also sets fault.
     - edges bench, ``pd_extra_peak`` and ``pd_missing_peak``; logic
       testbench, extra and missing peaks at five points of the pass.
   * - 24
     - "Has peaked since the last sensor peak" gives 1 on every balanced cycle
       with the reference lagging.
     - high
     - The bit is an unanswered reference peak, taken by an edge-triggered
       flop on the sensor peak.
     - edges bench, ``pd_dead_zone``.
   * - 25
     - Near code 0 at the slow corner the lead reaches the reference's valley,
       and the step lands a period late.
     - medium
     - The decision is taken on the sensor peak, so the retiming flop on the
       reference valley has the lead less the output-high time in hand.
     - conversion bench at 2.0 pF, slow corner (-1.1 fF); the model's
       residue sweep at slow over codes 0 to 2 (worst -5.6 fF,
       doc/transfer_curve.md).
   * - 26
     - A sensor just outside the span may not slip within the pass, and read
       the span's end with range clear.
     - medium
     - A count of 0 or 128 also sets range.
     - logic testbench (1.495 and 6.8 pF).
   * - 27
     - On a slip the strobes stop while count is forced to 128.
     - medium
     - The strobes sum to count whenever range is clear.
     - logic testbench (7.0 pF and 8 pF cases).
   * - 28
     - A whole conversion took 27.7 CPU minutes alone, so CI stopped every
       conversion after five minutes and no conversion row was judged in CI.
     - high
     - The detector keeps the phase-frequency pair, the decision flop, the
       two slip flops and the two retiming flops (198 transistors, 466
       before), and the logic counts sensor valleys and takes pd_q and the
       slips at the third valley of a SAR trial. CI runs every conversion to
       its end.
     - CI, every conversion row measured at every corner it names; the
       README's idle CPU time of ``make``; ``conversion_cpu`` in
       ``signoff/pending``.
   * - 29
     - The conversion rows run on a ring pair with no wiring at all.
     - medium
     - An own check on the extracted pair states the wiring's imbalance on
       the sensor node.
     - *open*, ``riccap_extracted_pair`` in ``signoff/pending``.
   * - 30
     - sndr holds at 38 dB by its seed.
     - medium
     - The figure over ten seeds at each corner, and a defined start phase
       where a seed misses.
     - *open*; sndr with the bench's seed 38.4 dB tt, 39.0 dB slow, 40.4 dB
       fast.
   * - 31
     - Power holds at typical only. The fast corner draws 1.85 uW.
     - low
     - None needed by the row, which the specification states at typical.
       The datasheet gives each corner.
     - conversion bench at 4.0 pF, fast (1.85 uW, outside CI).
   * - 32
     - Seven static flops of the landed kind and their phase generators come
       to about 270 transistors, and the conversion would stay over budget.
     - high
     - Each keeper is one unclocked inverter of 16 um devices, only the
       pair's flops keep storage clamps, and ring_clk and ring_clk_r are the
       phase generators' own valley nets. The 40 ns ceiling and the code
       models' trtol were measured and not kept
       (doc/notes/conversion-cpu.md, attempts 5 and 6).
     - edges bench at every corner, 40 ns ceiling: ``pd_unclocked`` 0,
       ``pd_sar_errors`` 0; ``conversion_cpu`` in ``signoff/pending``.
   * - 33
     - The stand-in check for the extraction would measure the test node,
       which TEST mode switches in place of the sensor node.
     - high
     - The check runs in sensor mode at 2.0 and 5.0 pF.
     - *open*, ``riccap_extracted_pair`` in ``signoff/pending``.
   * - 34
     - The same count at ten times tighter tolerances fails correct runs,
       since the defaults move the period ratio by a third to a half of a
       count.
     - medium
     - The tight run must give the same reading within one count and the
       same code, or a code that the redundancy makes the same reading.
     - conversion at 4.0 pF at each corner, default and tight: same code
       and count at tt and slow, one count less at fast (18 and 80 against
       18 and 81), doc/notes/conversion-tolerance-check.md.
   * - 35
     - At the slow corner a sensor above about 7.1 pF times out and ends
       in fault, which says shorted or stuck.
     - medium
     - A time-out while sensor valleys still arrive ends with range, code 31
       and count 128. Fault needs 4 clk periods (122 us) with no sensor
       valley.
     - logic testbench (SAR time-outs at 85 and 105 us periods, a pass
       time-out at 63 us, sensors that stop in a trial and in the pass).
   * - 36
     - A stopped reference ring reads as an open sensor.
     - low
     - ring_clk_r reaches the logic, and a trial or pass ends only once the
       reference has made a valley, because an open sensor reaches its third
       valley before a slow reference's first. A time-out with no reference
       valley ends with fault.
     - logic testbench (reference stopped in a SAR trial and in the pass).
   * - 37
     - Noise referred through C/T reads low, since part of the ring's period
       does not follow the load.
     - low
     - Jitter is referred through dT/dC, from the ring's period at two loads.
     - noise bench, ``noise``; ``tests/test_noise_referral.py`` (period with
       an offset).

3 Second reading of the plan
============================

The four cases below came from a second reading of the plan, without
simulation. Each was checked against the circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slip detector that flags two peaks of one ring with none of the other
       between them fires at every crossing of the phases (S1 R1 R2 S2).
     - high
     - The phase-frequency pair pairs R2 with S2, so only a difference of two
       in the running peak counts raises slip.
     - edges bench, ``pd_crossing_slip``.
   * - R2
     - A signed supply or agreement figure passes a large change of the
       wrong sign.
     - medium
     - psrr_pct is an absolute value. frac_error must be one too.
     - balance bench; agreement bench, ``tests/test_agreement.py`` (either
       order gives the same frac_error).
   * - R3
     - In TEST mode the sensor node's replicas are disconnected, so the
       one-point trim adds the array's parasitics to every later reading.
     - medium
     - The test capacitor's node carries its own replica branches, driven by
       the same code bits.
     - conversion bench, ``test_reading``.
   * - R4
     - bit_clk carried the SAR steps' and the start's valleys, so a tester
       could not tell which bits are counted.
     - medium
     - bit_clk strobes exactly the counted decisions.
     - logic testbench.

4 Layout
========

The two cases below were found while the ring pair was drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trigger output of the first drawn cut ran about 100 um of track
       (42 fF), and the ring's period grew 28 % over the schematic's.
     - medium
     - The trigger's devices come first in their rows and its nodes rise
       beside them, so trip carries 12 fF and the period is 15 % over.
     - balance bench on the extracted pair, ``ring_pair_psrr``; at the slow
       corner and 6.5 pF the extracted sensor period is 49.9 us against the
       55 us budget (doc/notes/trigger-node-wiring.md).
   * - L2
     - The extraction adds about 7.4 fF between the plates of every 8.8 um
       MIM unit, 4.6 % of its value, so the extracted pair balances 3 % off
       and a reading would carry that gain error.
     - high
     - None in the layout. The excess fits metal 4 over metal 3 counted
       through the MIM's own top plate. The models configuration simulates
       the schematic pair until the extraction is settled.
     - ``riccap_extracted_pair`` in ``signoff/pending``.
