# Co-simulation bridge and argument traps

An adc_bridge with in_low below in_high outputs x while an edge lies between
the thresholds, which sent the gate-level logic to x. Both thresholds are now
vdd/2.

ngspice read the '=' inside a quoted sim_args entry ("+vcd=FILE") as a
parameter and stopped. The wrapper takes +vcd+FILE instead.

A bridge instance named dbridge was read as a diode. XSPICE instance names
must start with 'a'.
