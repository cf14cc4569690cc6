# Phase detector flops upset in long time steps

The first transistor-level phase detector used master-slave flops with
transmission gates, 1 fF on each storage node and one clock inverter pair per
ring. In the edges bench at default tolerances its flops changed state with
their clocks static. A storage node of a few fF holds less charge than the
default chgtol of 10 fC, so the step control never sees it. Each ring then got
non-overlapping master and slave phases, the second delayed by two
long-channel stages, the slave was written by a clocked inverter, and every
storage node got 20 fF. That brought the count from hundreds to a few a corner.

With the whole ring pair driving the detector, a held master still flipped in
the step in which a ring's Schmitt trigger began to regenerate (tt, code 16:
xcount0_s's storage node fell from 1.8 V to 0.15 V in one 1.9 ns step at
37.772 us, its gates off and its own phases static). Flops whose clocks were
tied to the rails never flipped, and flops whose only link to the ring was an
off transmission gate did, so the push comes through the phase nets, which
overshoot the rails during the Newton iterations of such a step. The held
state then has a second solution, because over a step of 1 to 8 ns the
node's companion conductance C/h is only 2.5 to 20 uS, less than a keeper of
minimum length can drive. The truncation check scales with the node's own
charge, so neither more capacitance, nor chgtol, nor a tighter reltol or
trtol removed it: every such setting still showed a flip somewhere at tt or
slow, and reltol=1e-4 cost about twice the CPU time.

Fixed in the circuit. Every keeper device is 8 um long, so that its current
is below the storage node's C/h over a step of up to 20 ns, and the flipped
solution no longer exists. The weak keepers could not clear a storage node
within the phase-frequency pair's reset pulse, which set the pair again and
made it oscillate (fast corner, 15.37 us), so reset now clamps both storage
nodes of every flop. A first clamp on the master's node fought the open
master's input gate while en was low, which pulled the counters' decodes to
mid-rail and drew a static current, so each clamp now acts only while its
latch is closed.

With both changes, at the default tolerances and the 20 ns step ceiling, no
flop changed outside its own clock or reset in the SAR probe of the ring pair
with the detector at tt, slow and fast (90 us each, which at slow ends before
the third peak), in the delta-sigma probe at tt (250 us), or in the edges
bench at tt, slow, fast and the five crossing corners.
