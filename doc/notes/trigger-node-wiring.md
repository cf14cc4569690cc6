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
