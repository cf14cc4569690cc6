# Model readings off by a straight-line period fit

The first model bench fitted each ring's period as T = t0 + k * C through
three loads (1.5, 4.0 and 6.5 pF). Both rings' periods bend down with
load, so the line ran about 1.3 % below the measured period at 4.0 pF,
and the two rings' slopes differed. The model's mean reading of a 4.0 pF
sensor came out 6 fF low at tt and 26 fF low at fast (a gain of 0.978),
while the transistors convert 4.0 pF within 2 fF at every corner.

A quadratic through the three loads, exact at each, left -2.0 fF at tt and
-6.8 fF at fast. The rest came from the replica branches on the sensor node:
step_s also connects the replica of the step branch, which lengthens the
sensor period by 23 ns at tt (55 ns slow, 14 ns fast), about 3 % of the
reference's step, and the code's replica branches do the same per unit. The
characterisation takes the replica's share per unit from that sensor step
and subtracts code times that share from both rings' points. Both steps
are given to the model as capacitances, found on each ring's fitted curve
at the load where they were measured, so their period increments follow
the ring's slope (a fixed period increment made the model's count run 5
counts high at 2.0 pF, tt). Where 6.5 pF lies above code 31 (fast), the
blocks deck puts its largest sensor in the middle of code 31's window,
so that both fits span the same loads.

With jitter off, the model now gives the transistors' code and count at six
of nine whole-conversion points (tt 4.0 and 4.05 pF, slow 2.0 and 5.0 pF,
fast 5.0 pF among them) and one count more at tt 2.0 pF, tt 5.0 pF and
fast 2.0 pF. Its residue sweep in 10 fF steps stays within 5.7 fF at tt,
6.9 fF at slow and 6.7 fF at fast (doc/transfer_curve.md).

Later runs brought the transistor points to all 63: the model takes the
same flag at each; of the 57 readings it is within half a count at 20, one
count at 24, two at 7, three at 6 and four at one (fast, 5.75 pF), mostly
high near the span's ends (6.0 to 6.5 pF at tt and slow, 1.5 to 2.25 and
5.25 to 5.75 pF at fast). Why those points differ was not looked into; the
ring periods at tt near 4 pF are steady from the first cycle (within 0.01 %),
so the three-cycle period
measurement of the blocks deck is not the cause.
