# Kit flops lose their state in the whole-conversion deck

The first conversion at the typical corner read code 8 for a 4.0 pF sensor. The
phase detector's flops changed state with no clock edge, and a two-flop shift
register on one clock passed a one through both stages on a single edge.

The kit's cell netlists carry no junction areas, so their inner nodes hold
charges of a few aF. ngspice's step control compares charge errors with chgtol
(10 fC by default), never sees those nodes, and took single steps of 6 ns
across a ring edge. Inside such a step a flop is a bare bistable, and Newton
settles it on either side. Tighter reltol, cshunt and trtol alone did not cure
it in a 120 us core deck.

Fixed by three changes: the conversion deck runs with method=gear, chgtol=1e-16
and trtol=1 (a ring edge measured 6.5 ns across one step before, and about
0.3 ns once chgtol and trtol were tightened); every net of the phase detector
carries its 10 fF wiring estimate; and the third-peak counters became two-bit
ripple counters, so that no stage samples another stage clocked by the same
edge. With these a 120 us core deck counts its peaks correctly and a 300 us
delta-sigma deck at code 15 and 4.0 pF switches its step every third period,
at about 1 s of CPU per simulated microsecond. The balance deck has no flops
and keeps the default tolerances.
