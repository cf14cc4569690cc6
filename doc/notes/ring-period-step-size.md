# Ring period shortened by long time steps

At the simulator's default tolerances the ring pair ran fast, and the two
rings by different amounts. The pair at the 4.0 pF code (code 15, step off,
typical corner) was run for 250 us, and each ring's period taken over eight
cycles after the third peak:

| Options                         | Sensor period | Period ratio | Time points | CPU    |
|---------------------------------|---------------|--------------|-------------|--------|
| reltol=1e-5                     | 14.327 us     | 1.0187       | 18041       | 65 s   |
| chgtol=1e-16 trtol=1            | 14.323 us     | 1.0186       | 17207       | 59 s   |
| default, step at most 20 ns     | 14.294 us     | 1.0192       | 13568       | 45 s   |
| default, 20 ns, KLU             | 14.289 us     | 1.0188       | 13553       | 33 s   |
| default, step at most 50 ns     | 14.058 us     | 1.0137       | 5928        | 23 s   |
| default, step at most 100 ns    | 13.854 us     | 1.0131       | 3159        | 12 s   |
| default (1 ms run)              | 12.199 us     | 0.9865       | 5079        | 40 s   |
| trtol=1                         | 14.208 us     | 1.0277       | 5401        | 30 s   |

The period loses about two time steps a cycle. Each turn-around (Schmitt
trigger, two inverters, the enable NAND and the conversion gates) falls inside
one long step, and the charge on those small nodes is far below chgtol, so the
step control never sees the delay that it skips. The two rings skip different
amounts, so the ratio moves by up to 3 %, thirty times the reading's budget.

The conversion deck holds every step to 20 ns (the tran command's fourth
argument), which keeps the ratio within 0.05 % of the reltol=1e-5 run, and
uses KLU, which took 25 % less time for the same points. A 20 ns ceiling
over the idle rest of the frame would cost as much as the conversion, so the
run stops when ready rises, and the idle charge is the supply current of the
last clk period before start, in the same idle state, times the time left in
the frame.
