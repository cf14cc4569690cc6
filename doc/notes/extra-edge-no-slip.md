# One extra or lost sensor peak passes without a slip

The logic testbench injects one extra or one missing sensor peak into the
phase detector of its stand-in core at balance. With only the slip rule
(range if every earlier decision had the slip's sign, fault otherwise), 40 to
101 of 121 injection points per sensor value and kind gave no slip and no
flag, with the count 3 to 24 off. The whole-period detector answers the
extra peak with the next reference peak, the loop then gives one sign until
the reference has gained a full period, and it settles again with no second
unanswered peak. A slip follows only when the next pair of peaks happens to
come in the slip's order.

The ring_clk domain now also checks run lengths. After the first sign change
the first-order loop keeps the runs of each sign within one decision of each
other, while a one-period phase error takes a run 6 to 24 times longer (T/dT).
A run longer than twice the longest earlier run of its sign plus two sets
fault. Over 1210 injection points at five sensor values, 1209 now give fault.
The one that does not lies at the tenth peak, before any run of its sign has
been completed. Over 2004 clean conversions (1.5 to 6.5 pF in 10 fF steps,
start delay 1.1 to 2.0 periods, ring periods up to 1.76 times nominal) the
check raised no fault. The stand-in has no jitter, so the margin must still
be shown on the transistor conversions and in the model's noise runs.
