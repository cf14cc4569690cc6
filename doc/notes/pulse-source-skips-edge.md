# Pulse sources step across their own edges

With decimal periods and delays (20 us, 21 us), ngspice now and then misses
the breakpoint at the end of a pulse source's 3 ns edge and takes the whole
edge, and everything that it clocks, in one step of 7 to 14 ns. A repeated
PWL source does the same. An edge built from a 1 us ramp and two inverters
fared worse, with steps of 150 ns, because logic nodes of a few fF are below
the default chgtol.

The edges bench gives every time as a binary fraction of a second (a period
of 2^-16 s, edges of 2^-28 s, steps of 2^-31 s). Its pulse sources then hit
each edge's breakpoints, and no step across an edge exceeds about 2.5 ns.
