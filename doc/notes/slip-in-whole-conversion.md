# Slip flagged in the middle of a healthy delta-sigma pass

Every whole conversion at the typical corner so far ended its delta-sigma pass
on a slip, with the count clipped and range set, although the decisions before
it were right: at 2.0 pF the pass counted 17 ones in 29 decisions at code 2
(1.996 pF), and in TEST mode 20 ones in 62 decisions at code 15 (3.997 pF
against the 3.9998 pF test capacitor). The slip came after 29 to 85 decisions.

Worked step by step, the first-order loop at 4.0 pF keeps the reference's lead
between -0.53 us and +0.27 us, far inside the 1.85 us that the level-sampling
flop reads correctly, and a 300 us delta-sigma deck of the same core at code
15 switched its step every third period with no slip. Two causes remain open:
a rare flop upset left by the simulator's step control (the slip flops hold
once set, so one upset is enough), and a reset race in the phase-frequency pair
that the delay gate on its reset has not removed. The reading rows stay open
until the cause is found.

The cause was the first of the two. A rerun of the 2.0 pF conversion with the
detector's nodes saved showed the phase flop, the lead_s flop and the held_s
latch rising together in one 1.67 ns step while the sensor output stayed
high. The detector is now built from own cells (doc/notes/pd-flop-upsets-in-long-steps.md),
and the 2.0, 4.0, 5.0 and 5.8 pF and TEST-mode conversions at the typical
corner ran their delta-sigma passes with no slip, each with 128 strobes whose
ones equal count.
