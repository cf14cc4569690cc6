# Unclocked keeper fights a cleared master

The phase detector's flops were reduced to about 200 transistors for the
conversion cost, partly by making every keeper a single unclocked inverter of
16 um long devices in place of the clocked pair of 8 um ones. In the first
cut the pair's flops still cleared their master inverter through a NAND, as
the landed flop did. While en is low the ring outputs are low, so the master
is open on its input (the supply) while the cleared inverter holds its keeper
driving the other way. The edges bench's operating point at tt drew 7.1 uA
from the supply against 0.2 nA, which over the idle time between conversions
would take the power row many times over.

The master's inverter is no longer cleared. The clamp on the master's
storage node, which acts only while the latch is closed, still clears it
within the pulse, and the inverter and keeper follow. The operating point
then draws 1.9 nA at tt, and no flop changed outside its clock or reset at
any corner of the edges bench.
