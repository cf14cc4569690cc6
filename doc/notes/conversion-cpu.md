# Whole conversion too slow for CI

A whole conversion at the typical corner (4.0 pF) took 4514 CPU seconds
(/usr/bin/time, eight to nine simulations sharing the eight cores), against
the 10 CPU minutes planned for one run on an idle machine. The simulator's
own count for that run (`rusage all` after the transient, in a copy of the
deck with `bypass=1`) shows where it goes.

| Part of the frame      | Time points a us | At the 20 ns ceiling | Below 1 ns |
|------------------------|------------------|----------------------|------------|
| idle, 0 to 100 us      | 51               | 97 %                 | 1 %        |
| SAR pass, to 900 us    | 82               | 59 %                 | 34 %       |
| delta-sigma, to 2.85 ms| 101              | 47 %                 | 44 %       |

It took 268503 accepted and 58359 rejected points over 4262 equations, and
device evaluation took 3187 s of the 4609 s. The phase detector holds 466 of
the core's 763 transistors. Every kit transistor model carries the body
resistor network (rbodymod 1), three inner nodes a device. The cost of a
point grows with the load on the machine: 5.5 ms a point with three runs on
the cores, 14 to 17 ms with eight or nine, so the same conversion gave 2866 s
in an earlier run and 4514 s here.

## Attempts

1. KLU in place of the sparse solver: a quarter less time for the same points
   (ring-period-step-size.md). Kept.
2. `.option bypass=1`: the typical 4.0 pF conversion gave the same code and
   count (15 and 42, error -1.33 fF, ready at 2.754 ms), and the 250 us ring
   pair run below took a third less time. The ring pair bench at 1.95 V,
   however, missed one Schmitt trip with bypass (one period 12 ns short), so
   it is not used.
3. A longer step ceiling. The ring pair at the 4.0 pF code, typical corner,
   was run for 250 us and each ring's period taken over eight cycles after
   the third peak, in a copy of the balance deck's circuit with one transient
of the ring pair alone.

| Options                | Period ratio | Error     | Time points | CPU    |
|------------------------|--------------|-----------|-------------|--------|
| reltol=1e-5, 10 ns     | 1.018881     | reference | 45618       | 246 s  |
| default, 20 ns         | 1.018681     | -0.020 %  | 14280       | 117 s  |
| bypass, 20 ns          | 1.018758     | -0.012 %  | 14311       | 79 s   |
| default, 30 ns         | 1.019082     | +0.020 %  | 10094       | 86 s   |
| bypass, 30 ns          | 1.019778     | +0.088 %  | 10205       | 69 s   |
| default, 40 ns         | 1.019232     | +0.034 %  | 8203        | 105 s  |

A 30 ns ceiling would save about a quarter of the points in the delta-sigma
pass, where half the points follow ring edges, and none of these options
comes near the fivefold saving needed.

4. Where the time goes, measured in probes. Each probe is a copy of the
   conversion deck's circuit at the typical corner with the logic replaced
   by sources (en high after 1 us, the delta-sigma pass, code 15, 4.0 pF),
   run for 150 us with `rusage all` after the transient.

| Probe, 150 us                                  | Accepted | Rejected | Iterations | CPU   |
|------------------------------------------------|----------|----------|------------|-------|
| core, deck's options                           | 9551     | 1046     | 45764      | 70 s  |
| core, rings stopped (en low)                   | 7505     | 0        | 15008      | 27 s  |
| ring pair alone, step off                      | 8123     | 347      | 29747      | 12 s  |
| core with one XSPICE instance beside it        | 14272    | 3238     | 59595      | 87 s  |
| the same, 30 ns ceiling                        | 11606    | 3095     | 54645      | 79 s  |
| the same, 40 ns ceiling                        | 10335    | 3071     | 51455      | 74 s  |
| core, `method=trap`                            | 8129     | 358      | 33152      | 53 s  |
| core, `method=trap bypass=1`                   | 8169     | 366      | 34392      | 41 s  |

   The point and iteration counts are exact; the CPU times were taken with
   one to eight other simulations on the cores and compare only roughly.

   - The phase detector and the logic buffers carry about five sixths of the
     cost of a point: the ring pair alone costs a sixth of the core over the
     same time. Every point evaluates every device, and a point at the 20 ns
     ceiling with nothing switching still takes two iterations, 0.18 CPU
     seconds per simulated microsecond.
   - Any XSPICE code model in the deck, even a lone d_pullup or an analog
     gain block with nothing connected to the core, raises the accepted
     points by a half and triples the rejected ones (the first 30 us: 1741
     against 2308 accepted, 117 against 368 rejected). The adc_bridge delays,
     `minbreak`, `convstep` and `convabsstep` change nothing. The conversion
     bench needs the bridges and d_cosim, so it always runs in this mode;
     that is why its delta-sigma pass takes 101 points a microsecond where
     the probe without them takes 65.
   - The same mode follows the rings' turn-arounds more closely. The ring pair
     near balance (3.919 pF against code 15, step off, eight periods after
     the third peak), against the same run at reltol=1e-5 and a 10 ns
     ceiling (ratio 1.003462 without and 1.003467 with an XSPICE instance):

| Ceiling | Gear       | Gear with an XSPICE instance | Trapezoidal |
|---------|------------|------------------------------|-------------|
| 20 ns   | -0.059 %   | -0.018 %                     | -0.167 %    |
| 40 ns   | +0.013 %   | +0.003 %                     | -0.105 %    |
| 60 ns   | -0.180 %   | +0.101 %                     | -0.086 %    |
| 100 ns  | +0.023 %   | +0.248 %                     |             |
| 200 ns  |            | +0.537 %                     |             |

     One eight-period figure scatters by a few hundredths of a per cent, so
     40 ns in the bench's mode is as close as 20 ns, and 60 ns is not. The
     trapezoidal rule saves a quarter to a half of the time but moves the
     ratio by 0.1 to 0.17 %, four to seven fF at 4.0 pF, so it is not used.
     `chgtol` of 1e-15 to 1e-17 with ceilings of 40 to 100 ns moved the
     unbalanced ratio by 0.1 to 1 % and saved nothing.
   - Weak keepers of one long device a side in place of the clocked pairs
     (52 transistors fewer) left the points as they were (14556 against
     14272 accepted). The unphysical spikes on the inner nodes of long
     stacks (long-stack-node-spikes.md) are not what cuts the steps either:
     10 fF on each such node kept them within the junction clamps and left
     14384 accepted points.

   - Taking the third-peak counters, the decision, fire and slip flops out
     of the detector (8 of its 13 flops with their gates, about 230
     transistors; the delta-sigma probe does not use them) left the points
     as they were (14247 accepted, 58679 iterations) and cut the CPU time by
     36 % (56 against 87 s, both runs at once on the same load).

   So the 40 ns ceiling would save about 15 %, and device count in the
   detector is the lever that remains: the cost of a point follows the
   device count, and the core without the detector would convert in
   roughly a sixth of the time. With eight runs on the eight
   cores each runs 2.4 times slower than alone, so the sixteen transistor
   conversions of the models configuration (the conversion rows and the
   agreement bench) take at least 16 x 27.7 / 3.3, about 135 minutes of
   wall time as the circuit stands, and about 60 minutes at twice the
   present speed.

5. Why a code model adds the points. ngspice tightens its truncation error
   test whenever the deck holds an XSPICE instance. In ngspice's source,
   INPpas2 (inppas2.c) sets the circuit flag CKTadevFlag for every A card,
   and CKTdoJob (cktdojob.c) then lowers any trtol above 1 to 1 before the
   analysis runs and prints "Reducing trtol to 1 for xspice 'A' devices". If
   the front-end variable xtrtol is set, its value is used in place of 1.
   The flag does not depend on the model or on what it connects to, so a
   lone d_pullup has the full effect and the bridge delays, `minbreak`,
   `convstep` and `convabsstep` have none. A `.option trtol=7` in the deck
   is lowered in the same way. At second order the step that CKTterr allows
   grows with the square root of trtol, so a step limited by truncation
   error is 2.6 times shorter at trtol 1 than at the default of 7.

   ngspice 45 prints that line here, and the option listings (`option`
   after the transient) of two decks that differ only in a d_pullup differ
   in one value, trtol 7 against 1. The ring pair without any code model
   but with `.option trtol=1` gave the same points, rejections, iterations
   and ratio, to every printed digit, as the run with the d_pullup, so
   trtol is the whole effect.

   The ring pair was run alone at the typical corner (code 15 tied, 4.0 pF,
   en after 1 us, step off, `method=gear klu`) for 170 us, the shortest run
   that holds eight periods after the third peak. Each ratio is compared
   with the run at reltol=1e-5 and a 10 ns ceiling (1.018881, the same
   within 3e-7 with and without the d_pullup). Three runs shared the cores,
   so the CPU times compare only roughly.

| Ring pair, 170 us                | Ceiling | Accepted | Rejected | Iterations | CPU  | Ratio error |
|----------------------------------|---------|----------|----------|------------|------|-------------|
| no code model (trtol 7)          | 20 ns   | 9222     | 409      | 34266      | 22 s | -0.114 %    |
| no code model (trtol 7)          | 40 ns   | 5065     | 463      | 27878      | 18 s | +0.072 %    |
| d_pullup (trtol 1)               | 20 ns   | 11577    | 1584     | 43320      | 24 s | -0.006 %    |
| d_pullup (trtol 1)               | 40 ns   | 6891     | 1261     | 31104      | 21 s | +0.054 %    |
| d_pullup, `.option xtrtol=7`     | 20 ns   | 9222     | 409      | 34266      | 28 s | -0.114 %    |
| d_pullup, `.option xtrtol=7`     | 40 ns   | 5065     | 463      | 27878      | 25 s | +0.072 %    |
| d_pullup, `.option xtrtol=2`     | 20 ns   | 10135    | 865      | 35305      | 23 s | -0.008 %    |
| d_pullup, `.option xtrtol=2`     | 40 ns   | 5825     | 751      | 26650      | 23 s | -0.021 %    |
| d_pullup, `.option xtrtol=3`     | 20 ns   | 9714     | 647      | 33799      | 26 s | +0.007 %    |
| d_pullup, `.option xtrtol=3`     | 40 ns   | 5595     | 690      | 27834      | 23 s | -0.077 %    |
| d_pullup, `.option chgtol=1e-13` | 20 ns   | 9929     | 746      | 38563      | 25 s | -0.043 %    |
| d_pullup, `.option chgtol=1e-13` | 40 ns   | 5477     | 616      | 25591      | 24 s | +0.133 %    |

   One eight-period figure can land near the reference by chance, so the
   same decks were run for 250 us and the ratio taken over the seven
   eight-period windows that start at the third to the ninth peak. The
   largest error of the seven is given below.

| Deck                     | 20 ns    | 40 ns    |
|--------------------------|----------|----------|
| trtol 1 (code model)     | 0.006 %  | 0.088 %  |
| `.option xtrtol=2`       | 0.027 %  | 0.088 %  |
| `.option xtrtol=3`       | 0.043 %  | 0.077 %  |
| trtol 7 (`xtrtol=7`)     | 0.114 %  | 0.081 %  |

   The core probe of attempt 4 (the 466-transistor detector, delta-sigma
   pass at code 15, 150 us, a lone d_pullup in every run) gave the saving
   on the real circuit. The first three rows ran at once on the same load.

| Core, 150 us, 20 ns              | Accepted | Rejected | Iterations | CPU   |
|----------------------------------|----------|----------|------------|-------|
| trtol 1, as the bench runs       | 14275    | 3232     | 59678      | 125 s |
| `.option xtrtol=2`               | 12350    | 2332     | 54377      | 114 s |
| `.option xtrtol=7`               | 9481     | 1028     | 44628      | 83 s  |
| `.option chgtol=1e-13`           | 10327    | 1283     | 47093      | 113 s |

   After the first 5 us the trtol 1 run took 5951 steps below 1 ns and the
   xtrtol=7 run 1451, and half against three quarters of the steps sat at
   the ceiling. The extra points follow the fast edges of the detector and
   the buffers, and the ring turn-arounds.

   `.option xtrtol=7` restores the stepping of a deck without code models
   exactly and saves a third of the core's time, but the ratio then moves
   by 0.05 to 0.11 %, two to four and a half fF at 4.0 pF, more than a
   third of a count. At the 20 ns ceiling trtol 1 holds every window within
   0.006 %, so the extra points pay for the accuracy that the reading needs,
   and the conversion keeps them. `xtrtol=2` saves about a tenth while
   staying within 0.027 %, too close to the budget to be worth it. A larger
   chgtol is no substitute, since the turn-arounds also depend on small
   charges (1e-13 moved the ratio by 0.043 % at 20 ns and 1e-12 by 0.11 %).
   At trtol 1 the 40 ns ceiling moved the ratio at code 15 by up to 0.088 %,
   although it looked as close as 20 ns near balance, so the ceiling stays
   at 20 ns and the 15 % saving expected from 40 ns does not hold.

6. `bypass=1` in the conversion's own mode. The ring pair was run at each
   corner with the kit's corner files as signoff includes them, the corner's
   4.0 pF balance code tied (15 at tt, 12 at the slow and 18 at the fast
   corner), the step off, a lone d_pullup in the deck (so trtol 1) and
   `method=gear klu`. Every rising peak edge was taken at half the supply.
   The slow run lasted 540 us and the others 250 us, so that every run holds
   the seven eight-period windows that start at the third to the ninth peak.
   The reference ran at reltol=1e-5 with a 10 ns ceiling. At the fast corner
   it agreed within 0.0008 % with a run at reltol=1e-6 and a 5 ns ceiling.

   The largest error of the seven windows against the reference, and the
   mean change of each ring's period with bypass, are given below.

| Corner | Reference ratio | Default, 20 ns | Bypass, 20 ns | Bypass, period change (sensor, reference) |
|--------|-----------------|----------------|---------------|-------------------------------------------|
| tt     | 1.018881        | -0.006 %       | +0.012 %      | +0.38 %, +0.38 %                          |
| slow   | 1.026091        | -0.011 %       | -0.255 %      | +1.45 %, +1.69 %                          |
| fast   | 1.029927        | +0.122 %       | +0.202 %      | +0.02 %, -0.09 %                          |

   Bypass made every period of both rings longer at tt (48 to 61 ns against
   the reference) and at the slow corner (405 to 511 ns). At tt the two
   rings lengthen alike, so the ratio holds. At the slow corner they do not,
   and the ratio moves by 0.21 to 0.26 % in every window, about 10 fF at
   4.0 pF. No single period stood apart from the rest of its run as a missed
   or late Schmitt trip would. The largest distance of one period from the
   median of its run was 8 ns at tt, 28 ns at the slow corner (a slow drift
   over the run) and 21 ns at the fast corner, where the default run
   scatters by 17 ns as well.

   The deck's own setting misses the budget at the fast corner too. Its
   first window is 0.122 % high and the seventh 0.010 % low, and the ratio
   over 25 periods from the third peak is 0.040 % high. Its periods come out
   6 to 36 ns short of the reference.

   Bypass left the points as they were (within 1 %) and cut the CPU time of
   the ring pair by 26 to 28 %. The default and bypass runs of each corner
   ran at once on the same load.

| Ring pair    | Accepted, default | Accepted, bypass | CPU, default | CPU, bypass |
|--------------|-------------------|------------------|--------------|-------------|
| tt, 250 us   | 17204             | 17162            | 31 s         | 23 s        |
| slow, 540 us | 31640             | 31677            | 40 s         | 29 s        |
| fast, 250 us | 19054             | 19239            | 40 s         | 29 s        |

   The core probe of attempt 4 was run again with the present detector (tt,
   delta-sigma pass at code 15, 4.0 pF, 150 us, 20 ns, a lone d_pullup), both
   runs at once on the same load.

| Core, 150 us, 20 ns        | Accepted | Rejected | Iterations | CPU  |
|----------------------------|----------|----------|------------|------|
| trtol 1, as the bench runs | 14074    | 3140     | 56268      | 73 s |
| `bypass=1`                 | 14110    | 3188     | 57131      | 53 s |

   In the core, too, bypass moved every ring edge about 65 ns a period later,
   0.75 us by the end of the run. The four detector decisions came at the
   same peaks, 0.42 to 0.68 us later.

   Bypass is not used. It saves a little over a quarter of the time, but
   it lengthens the ring periods, by 1.5 to 1.7 % at the slow corner, and
   by a different amount in each ring away from the typical corner. The
   ratio then moves by 0.26 % at the slow and 0.20 % at the fast corner,
   six to eight times the budget of 0.03 %. The typical corner hides the
   error because both rings lengthen alike there. No trip was missed in
   these runs, so the reason differs from attempt 2, and the outcome is
   the same.

7. The detector without counters. The third-peak counters, the SAR
   decision flop, fire and the output multiplexer left the detector, and
   the logic counts sensor valleys instead. Seven static flops remain, each
   keeper one unclocked inverter of long devices, and only the pair's flops
   keep storage clamps, so the detector holds 198 transistors against 466.
   The core probe of attempt 6 (150 us of the delta-sigma pass at tt) took
   73 CPU seconds against 125 for the landed detector in attempt 5, each run
   beside two others. Whole conversions at 4.0 pF, with seven to nine
   simulations on the eight cores, gave the same code and count as the
   landed detector at every corner.

| Corner | Code, count | Error   | CPU (user) | Ready after start |
|--------|-------------|---------|------------|-------------------|
| tt     | 15, 42      | -1.33 fF | 1085 s    | 2.69 ms           |
| slow   | 12, 49      | +0.85 fF | 1293 s    | 5.10 ms           |
| fast   | 18, 81      | +1.38 fF | 1058 s    | 1.93 ms           |

## On an idle machine

The typical 4.0 pF conversion run alone on the machine (`make`, under
/usr/bin/time, no other simulation running) took 1664 CPU seconds (27.7
minutes) with the landed detector, and 1272 CPU seconds (21.2 minutes, 21.4
minutes of wall time) with the detector without counters, both for code 15
and count 42 (error -1.33 fF). The same conversion took 1085 CPU seconds
with seven to nine simulations on the eight cores and 20.5 minutes of wall
time in CI beside six to nine others, so on this machine the load hardly
slows a run, and the idle figure is the one to hold against the 12 minutes
planned.

## Status

The deck keeps KLU, the default tolerances, the trtol of 1 that its code
models set and the 20 ns ceiling. With the detector without counters CI
runs every conversion to its end, in 68 and 77 minutes on 8 cores in two
clean-clone runs, so the
conversion rows are judged there. A conversion still takes 21.2 CPU minutes
on an idle machine against the 12 planned, and none of the settings tried
in attempts 5 and 6 saves time without moving the period ratio past a third
of a count, so the item stays open (conversion_cpu in signoff/pending).
What remains is the ring pair and its buffers, about 300 transistors that
every time point evaluates.
