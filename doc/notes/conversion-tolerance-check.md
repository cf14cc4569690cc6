# Whole conversion at ten times tighter tolerances

The 4.0 pF conversion at the typical corner was run a second time with
reltol=1e-4, abstol=1e-13, vntol=1e-7 and chgtol=1e-15, ten times below the
defaults that the conversion deck uses, with the same 20 ns step ceiling.

Its SAR pass took the same trial codes (16, 8, 12, 14, 15) and ended at code
15, as the run at the default tolerances did. It then ran at about 2.6 CPU
seconds per simulated microsecond, and had reached the fifth delta-sigma
decision after 39 CPU minutes when it was stopped to free the cores for CI.
The count has therefore not been compared, and the slow and fast corners have
not been run at either tolerance. The comparison stays open in
signoff/pending (conversion_tolerance).
