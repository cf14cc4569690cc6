# SNDR close to its row

The first model bench gave 38.1 dB at tt, 38.1 dB at slow and 40.2 dB at
fast with its fixed seed, against the 38 dB row. Model seeds 2 to 6 gave
37.94 to 38.08 dB at tt and 38.03 to 38.21 dB at slow (scratch runs of
the same bench), so at tt some seeds fall below the row.

The error is quantisation, not noise. With jitter and the dead zone turned
off the record still gave 39.4 dB, before the model took the replica step
into account. A first-order incremental pass of 128 decisions resolves 2.34
fF, and because the pass does not start from a reset integrator (the eight
uncounted decisions leave a phase that depends on the input), the reading
error spans about one count either way, about 1.0 to 1.2 fF rms against
the 99 fF rms of the 280 fF peak-to-peak sine. The output spectrum shows
the error's harmonics of the 3 Hz tone. With the step as a capacitance
(doc/notes/model-period-fit.md) the model bench gives 38.6 dB at tt, 39.1
dB at slow and 40.5 dB at fast with its fixed seed. The seed spread above
was taken before that change and was not run again.

The stretch row (42 dB) is not met. The row is met at every corner with
the bench's seed, and the seed spread above is recorded in the datasheet.
