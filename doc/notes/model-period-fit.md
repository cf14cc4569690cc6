# Model readings off by a straight-line period fit

The first model bench fitted each ring's period as T = t0 + k * C through three
loads (1.5, 4.0 and 6.5 pF). Both rings' periods bend down with load, so the
line ran about 1.3 % below the measured period at 4.0 pF, and the two rings'
slopes differed. The model's mean reading of a 4.0 pF sensor came out 6 fF low
at tt and 26 fF low at fast (a gain of 0.978), while the transistors convert
4.0 pF within 2 fF at every corner.

A quadratic through the three loads, exact at each, left -2.0 fF at tt and
-6.8 fF at fast. The rest came from the replica branches on the sensor node:
step_s also connects the replica of the step branch, which lengthens the
sensor period by 23 ns at tt (55 ns slow, 14 ns fast), about 3 % of the
reference's step, and the code's replica branches do the same per unit. The
model's sensor ring depends on its load only, so the characterisation now
takes the replica's share per unit from that sensor step, subtracts code
times that share from both rings' points, and gives the model the reference
step less the sensor step.

The model bench's mean reading at 4.0 pF is now +0.7 fF at tt, +0.6 fF at
slow and -1.6 fF at fast (1000 conversions with jitter, each corner), and the
agreement bench at tt gives one count between model and transistors.
