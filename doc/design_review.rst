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
     - conversion bench, ``reading_accuracy`` at 5.0 pF (+3.3 fF at the
       typical corner); the other corners and the SAR bench at the slow corner
       with 6.5 pF are *open*.
   * - 2
     - At cap low the largest reference is 5.91 pF, so a 6.5 pF sensor reads
       590 fF low. At cap high the base is 1.68 pF.
     - high
     - The every-corner function row converts 5.8 pF. The span at each MIM
       corner is stated in the datasheet. Range switching comes later.
     - conversion bench, ``function_range``; the transfer curve over 1.5 to
       6.5 pF at each corner is *open*.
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
     - conversion bench, ``function_typical`` (+1.0 fF at 4.0 pF, typical);
       the model's residue sweep is *open*.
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
     - logic testbench (open sensor, 8 pF, shorted sensor); the same cases on
       the transistors are *open*.
   * - 10
     - pd_q changes 0.3 to 0.4 ns after the sensor peak edge that also clocked
       the counter, a race that timing analysis cannot see.
     - medium
     - Count and strobe on the sensor valley edge.
     - conversion bench at every corner; the bench's own count of bits sampled
       at the valley is *open*.
   * - 11
     - With 93 balance runs and a transistor conversion inside the model bench,
       CI takes 45 to 50 minutes.
     - medium
     - PSRR at every corner plus the 30-sample run at typical, a separate
       agreement bench, faults aimed at short benches, rows longest first.
     - CI's own time, recorded in the README.
