# Whole conversion at ten times tighter tolerances

Each corner's 4.0 pF conversion was run twice on the schematic with the
detector without counters: once with the conversion deck as it stands
(simulator defaults, trtol lowered to 1 by the code models, 20 ns step
ceiling) and once from a copy of the deck whose options line adds
reltol=1e-4, abstol=1e-13, vntol=1e-7 and chgtol=1e-15, ten times below the
defaults, with the same ceiling. Runs: `signoff sim` of the conversion bench
with `--samples 0 --at csense=4p --at test_mode=0 --at shorted=0`, both
kinds at once with seven to nine simulations on the eight cores. The logic
dump of each was read for its SAR codes, its 128 strobes and their ones, and
the slip outputs in the delta-sigma pass, and the raw file for full ring
swings and pd_q changing only within 25 ns after a sensor peak edge.

| Corner | SAR codes tried | Default: code, count, error | Tight: code, count, error | Bits equal up to strobe | CPU, default and tight |
|---|---|---|---|---|---|
| tt | 16 8 12 14 15 | 15, 42, -1.33 fF | 15, 42, -1.33 fF | 95 | 1085 s, 2687 s |
| slow | 16 8 12 14 13 12 | 12, 49, +0.85 fF | 12, 49, +0.85 fF | 60 | 1293 s, 2780 s |
| fast | 16 24 20 18 19 18 | 18, 81, +1.38 fF | 18, 80, -0.67 fF | 1 | 1058 s, 2930 s |

No slip came in any delta-sigma pass, and each pass gave 128 strobes.

The tight runs take the same SAR codes at every corner and give the same
count at tt and slow and one count less at fast (2.05 fF there). The check
asks for the same code and a reading within one count, because the default
tolerances move the period ratio by about 0.02 %, a third to a half of a
count at 4.0 pF, so a count near a decision boundary can move by one in a
correct run. The upsets that the check is there to catch moved readings by
tens of counts (1.58 pF in the first cut). It holds at every corner, and the
deck keeps its defaults.

At fast the bit sequences part at the first counted decision and run with
the same density after it. The ring pair alone at fast, in the deck's mode,
gives a ratio 0.04 % high over 25 periods against a reltol=1e-5 reference
(conversion-cpu.md, attempt 6), which fits the one count.

The same comparison on the landed detector with 466 transistors gave the
same codes and counts (tt 15 and 42, slow 12 and 49, fast 18 and 81 against
80).
