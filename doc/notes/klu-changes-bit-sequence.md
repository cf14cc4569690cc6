# KLU changed the delta-sigma decisions

With the KLU solver the whole-conversion deck ran about 1.4 times faster, but
its first operating point failed once on a flop's inner node, and a 300 us
delta-sigma deck at code 15 and 4.0 pF switched its step once in 19 periods,
where the sparse solver gave a bit every third period (the expected 1/3). Two
whole conversions with KLU ended in a slip, which the sparse solver's
delta-sigma deck did not show.

The conversion deck uses the default sparse solver. The cause inside KLU was
not looked for.

That was with the kit's flops in the phase detector. With the detector's own
cells the typical 4.0 pF conversion gives the same code and count (15 and 42,
128 strobes, no slip) with KLU, and the conversion deck uses KLU again
(ring-period-step-size.md).
