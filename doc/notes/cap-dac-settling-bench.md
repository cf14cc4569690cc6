# cap_dac bench hid the settling loss

The first cap_dac bench sampled the reference node at the middle of the current
reversal, where the lag of a branch behind the node passes through zero, and
showed about five times less settling loss than the RC estimate. It now
samples 2 ns before each reversal, where the ring's comparator fires.

A first replica comparison drove the sensor node with a fixed 4 pF and a fixed
current, so its window shrank with code, and the voltage-dependent junction
capacitance gave a false -0.4 fF residual. The bench load on the sensor node
now equals the reference's drawn MIM total, at the same current.
