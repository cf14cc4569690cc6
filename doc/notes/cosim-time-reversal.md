# Time reversal messages from the Icarus shim

Every conversion run printed "Error: time reversal ... in Icarus Shim VPI",
which voids the run in sign-off. The shim prints it whenever ngspice rejects a
step by more than one Verilog tick after the logic has advanced, and the kit's
cell models set the precision, and so the tick, to 1 ps.

The co-simulation image is now compiled with a 100 ns tick: the wrapper's
timescale is 100 ns, and the kit's cell models are compiled from a temporary
copy whose timescale lines say the same. The rejected steps seen were about
1 ns, and no message has appeared since. Flops keep their unit delay, 100 ns,
which is short against the 30.5 us clock and the 7 us shortest ring period.
