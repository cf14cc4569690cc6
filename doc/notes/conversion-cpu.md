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

## On an idle machine

The typical 4.0 pF conversion run alone on the machine (`make`, under
/usr/bin/time, no other simulation running) took 1664 CPU seconds (27.7
minutes) for the same code 15 and count 42 (error -1.33 fF, ready 2.723 ms
after start): about 0.54 CPU seconds per simulated microsecond, against 1.3
with eight runs on the eight cores. Idle, the conversion is 2.8 times over
the 10 minutes planned, and the load alone does not explain the miss.

## Status

The deck keeps KLU, the default tolerances and the 20 ns ceiling. The
conversion rows cannot end within CI's time, so CI stops each conversion
early and the rows stand in signoff/pending with figures from whole runs
outside CI. A run short enough for CI needs a detector with far fewer
devices than its 466 transistors (thirteen static flops of 26 transistors
and their phase generators), or part of its counting moved into the logic,
which changes the plan and needs its own review; the 40 ns ceiling goes
with either, checked by whole conversions against the tight-tolerance runs.
