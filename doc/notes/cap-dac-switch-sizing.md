# cap_dac switch sizes

Single switch devices wider than 7 um fall in another model bin, whose off
leakage and on-resistance per um differ several-fold from the narrow bins
(24 um at L = 0.18 leaked 52 pA against 21 pA for 16 fingers). Each branch
switch now has one 2 um finger per unit at L = 0.18, which leaks 7 times less
per finger than L = 0.15.

At 1.5 um per unit, settling at the slow corner with the window raised to
0.643 V cost 0.026 % of a weight and the code 21 residual was -1.18 fF, with
little margin against the 0.03 % and 1.5 fF targets. At 2 um per unit these are
0.017 % and -0.83 fF.
