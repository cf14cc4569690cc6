# SAR time-out shorter than the slowest step

With the core's real timing the slowest SAR step timed out. The rings start
from 0 V, so the first peak comes about 1.5 periods after en, and fire comes
at the sensor valley after the third peak, 4 periods after en. With a 55 us
ring (6.5 pF at the slow corner) that is 220 us, while the 7-period time-out
accepted a fire only up to 183 us after en. The logic testbench showed it
once its stand-in core took the same timing: 6.5 pF at the slowest ring ended
in fault after the first step.

The SAR time-out is now 9 clk periods, which accepts a fire up to 244 us
after en. A SAR step then lasts at most 10 periods and the SAR pass at most
1.53 ms. The delta-sigma time-out went from 272 to 266 periods (the slowest
pass needs about 250), so the longest conversion stays at 320 periods
(9.77 ms), inside the frame.
