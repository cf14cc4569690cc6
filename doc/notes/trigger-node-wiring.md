# Ring period grew with the trigger's wiring

The first drawn cut took every private net of a ring to a riser column
beside the axis, so the trigger output trip ran about 100 um of track and
carried 42 fF, against a few fF of gates and junctions in the schematic. The
trigger is weak to hold its crossover current down, and it now needed a few
hundred ns to pull trip across the next inverter's threshold while the load
ran on. On the extracted pair at the typical corner the load swung from 0.156
to 0.652 V instead of 0.223 to 0.636 V, and the sensor ring's period was
18.28 us against 14.23 us for the schematic without wire loads.

The trigger's devices now come first in their rows, and trip, y, x, sns and
drv rise beside their devices. trip also lies between static neighbours,
because its first cut coupled 9 fF to its own inverter's output. trip is down
to 12 fF and the sensor ring's period to 16.44 us (load 0.197 to 0.643 V),
from one 60 us transient of the balance deck at the typical corner and 1.8 V.

The rest of the rise comes from the wiring that the load, sns and drv carry
(about 250 fF in all) and from trip's remaining 12 fF. Both rings see the same
wiring, so the balance ratio moves little, but the conversion time grows with
the period and the slow corner's 55 us budget at 6.5 pF has not been checked
on the extracted pair.

Checked since at the slow corner (ss, 1.6 V, 0 C), 6.5 pF, code 25, step
off: one 400 us transient of the balance deck's circuit, as signoff's pex
wrote it for signoff/ring_pair.toml, against the same deck on the schematic
pair. The sensor ring's period, over the three cycles after its first peak,
is 49.9 us extracted against 44.3 us schematic (+12.6 %), and its third peak
comes 159.5 us after en. That leaves the plan's budget of 55 us a period,
the SAR step's time-out of 9 clk periods (275 us) and the delta-sigma pass's
266 (136 periods take 6.8 ms of its 8.1 ms). Added to the 1.14 ms SAR pass
of the schematic conversion at that point, with a clk period more per SAR
step for the longer periods, the conversion would end about 8.3 ms after
start, inside the 10 ms frame; no whole conversion was run on the extracted
pair. The reference period grows more (42.9 to 49.9 us), since the
extraction also counts each MIM unit 4.6 % high (mim-extraction-overlap.md).
