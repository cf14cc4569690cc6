# ngspice rejects a redefined subcircuit with .param inside

The conversion deck stopped with "Mismatch: 4 formal but 1 actual params" in
cap_dac_branch. Sign-off puts its own copy of each listed cell ahead of the
deck, so the children of ring_pair appear twice. ngspice ignores the second
definition but merges its .param lines into the first one's formal list.

cap_dac_branch now writes its sizes as expressions of units on the devices
themselves, with no .param inside the subcircuit.
