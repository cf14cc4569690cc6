# Balance ratio moved by a missed Schmitt trip

With 20 ns steps the simulator now and then takes one step across the start of a Schmitt trigger's regeneration. The trip then comes about 15 ns early, and every later edge of that ring keeps the shift. At the typical corner and 1.95 V one reference period read 10.228 us against 10.243 us for its neighbours, which moved that supply's balance ratio by about 1.5e-4, ten times the typical corner's true supply figure.

The load waveforms were unchanged up to the trip, so the error is numerical and not a coupling between the rings. Steps of 10 ns, chgtol of 1e-15 or trtol of 1 remove it, at about 1.5, 9 and 14 times the run time. The balance bench keeps 20 ns steps to fit its CI time, so its ratios carry this error of up to about 5e-4, which is far below the supply and spread limits.
