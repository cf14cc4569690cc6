# Decision flop resolves late when the pair's edge meets its sample

In the edges bench at tt, the extra and missing peak runs each have one
sensor peak 15 ns behind a reference peak, which is the pair's own set delay
there. The decision flop's master then closed with the reference flop's
output halfway up, and its storage node, 20 fF behind a minimum transmission
gate, held 1.1 V. The 16 um keeper resolved it, and pd_q moved 15 to 17 ns
after its slave opened, beyond the bench's 10 ns window, so the bench counted
an unclocked change.

This is metastability, not an upset. The weak keepers and the 20 fF storage
nodes are what keep the state in long time steps, so the circuit keeps them,
and the pair's output lost its 20 fF load, which sharpens its edge from 13 to
9 ns at tt. The bench
therefore excuses a change of a flop that samples another flop (pd_q, the
slip and retiming flops) up to 100 ns after its own clock only if that
flop's data input lay between the logic levels within 10 ns before to 5 ns
after its master closed. A late change with static data still counts as
unclocked. The pair's flops, whose input is the supply, keep the 10 ns
window. The logic takes pd_q at the sensor valley, at least 1.4 us after the
peak.

At tt two such late changes were excused, both with lead_r at 0.84 to 0.88 V
3.5 ns before pd_q's master closed (sar_ref, 20.8 ns late; extra_peak,
16.4 ns). At slow and fast none came. With static data pd_q answers its
clock within 9.6 ns at slow (missing_peak), close to the 10 ns window.
