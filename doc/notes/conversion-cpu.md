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
outside CI. A shorter run needs fewer devices in the phase detector or a
faster ring pair model, which is the next step on this item.
