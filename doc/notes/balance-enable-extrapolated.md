# Balance bench enable rose to 52 kV

The balance deck's rings never started. Its enable was a B source using
pwl(time, ...), which ngspice extrapolates past the last point, so the enable
kept rising and drove the kit buffer's input to tens of kilovolts.

The enable is now a plain PWL source from 0 to 1, scaled by the ring supply in
the B source.
