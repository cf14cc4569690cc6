# Slip detector sampled on its own setting edge

The first slip detector sampled the reference's phase-frequency flop on the
same peak edge that sets it, which reads the old state only while the sampling
flop's hold time is shorter than the other flop's clock-to-output delay. A
two-flop shift register of kit cells on one 1 ns clock edge failed exactly so
in a bench of its own, and slip rose at most reference peaks of the first
conversions (whose flops also suffered from the step-control fault).

Each phase-frequency flop is now read through a latch (dlxtn) that closes on
the peak edge itself, before the flop's output can move. The slip flop samples
the latch, which still holds the state from before the edge, and holds once
set until en falls.
