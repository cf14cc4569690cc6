# Spikes on the inner nodes of long-channel stacks

Reading every node of a 150 us delta-sigma probe of the core (typical
corner, 4.0 pF, code 15, the conversion deck's options) showed node voltages
that no circuit can reach from a 1.8 V supply:

| Node                                              | Lowest    | Highest  |
|---------------------------------------------------|-----------|----------|
| conversion pfet stack, node next to vdd (pc1)     | -52.9 V   | 2.61 V   |
| conversion pfet stack, pc2 and pc3                | -9.5 V    | 2.60 V   |
| conversion nfet stack, inner node (nc1)           | -0.81 V   | 18.9 V   |
| Schmitt trigger's hold stack (x2)                 | -0.79 V   | 3.62 V   |
| detector keeper stacks (mkn, skn, mkp, skp)       | -6.1 V    | 10.4 V   |

Each is the node between two long devices in series (l=20 um in the rings,
l=8 um in the keepers), and each spike starts on the edge of the stack's
gate. Two w=0.5 l=20 nfets in series on their own, gate stepped 0 to 1.8 V,
drain at 0.63 V, put the inner node at 42.7 V with a 1 ns edge, 22 V with
5 ns, 14 V with 20 ns and 11 V with 50 ns.

Cause: the kit's BSIM4 cards are quasi-static (trnqsmod = 0) with the 40/60
charge partition (xpart = 0). A gate edge asks the whole channel charge of a
10 um2 gate, about 85 fF times the overdrive, of the device terminals at
once, and the inner node, with a fraction of a fF of junction, supplies its
share by swinging tens of volts, then relaxes through the other device in
tens of ns. In silicon the channel of a 20 um device fills through its own
resistance over tens of ns, so the node moves far less. The spikes are an
artefact of the model, not of the circuit.

Effect on the figures: none seen. Both rings carry the same stacks, and the
ring pair near balance (3.919 pF against code 15, step off, reltol=1e-5, a
10 ns ceiling, with an XSPICE instance in the deck as in the conversion
bench) balanced at 1.003467 as drawn and at 1.003474 with 10 fF added on
every such node in the rings, which holds them within the junction clamps
(-0.8 to 2.6 V): 0.0007 % apart, a thirtieth of a fF at 4.0 pF. The 10 fF
did not cut the number of time steps either (doc/notes/conversion-cpu.md).

Fix: none in the circuit, since the drawn nodes carry no such capacitance
and the ratio does not move. A reader of the raw files should expect these
spikes on stack nodes and not take them for a fault.
