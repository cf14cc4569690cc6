# Whole conversion at ten times tighter tolerances

Each corner's 4.0 pF conversion was run twice on the schematic: once with
the conversion deck as it stands (simulator defaults, 20 ns step ceiling)
and once from a copy of the deck whose options line adds reltol=1e-4,
abstol=1e-13, vntol=1e-7 and chgtol=1e-15, ten times below the defaults,
with the same 20 ns ceiling. Runs: `signoff sim` of the conversion bench
with `--samples 0 --at csense=4p --at test_mode=0 --at shorted=0`, the
tight copy in build/tight, the default runs in build/transfer (tt in
build/conversion, made by `make`). The logic dump of each was read for its
SAR codes, its 128 strobes summing to count, and the slip outputs in the
delta-sigma pass; the raw file for full ring swings and pd_q changing only
after a sensor peak edge, or after en fell between SAR trials.

| Corner | SAR codes tried | Default: code, count, error | Tight: code, count, error | Bits equal up to strobe |
|---|---|---|---|---|
| tt | 16 8 12 14 15 | 15, 42, -1.33 fF | 15, 42, -1.33 fF | 95 |
| slow | 16 8 12 14 13 12 | 12, 49, +0.85 fF | 12, 49, +0.85 fF | 31 |
| fast | 16 24 20 18 19 18 | 18, 81, +1.38 fF | 18, 80, -0.67 fF | 9 |

No slip came in any delta-sigma pass, and each pass gave 128 strobes.
The tight runs took about 86 minutes each, each on a fully used core with
eight runs on the eight cores, 2.5 times the default runs beside them.

The tight runs take the same SAR codes at every corner, and the same count
at tt and slow. At fast the count differs by one (80 against 81, one count
being 2.05 fF there). In each pair the bit sequences part after some
strobes and then run with the same density at tt and slow: the tolerances
move the ring periods slightly, which moves where the first-order loop's
decisions fall without moving their sum. The ring pair
study (ring-period-step-size.md) put the default options' error in the
period ratio at 0.02 %, about 0.4 of a count at 4.0 pF, so a count near a
decision boundary can move by one, as it did at fast.

The row asks for the same code and count at each corner, and fast misses it
by one count. The deck keeps the default tolerances: one count (2.05 fF at
fast) lies inside the 9 fF of reading_accuracy, both fast readings meet it,
and the tight options cost 2.5 times the CPU time of a conversion that is
already over its budget (conversion-cpu.md). The item stays open in
signoff/pending (conversion_tolerance) with these figures.
