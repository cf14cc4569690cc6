# Ring domain not reset when rst_n is low from time 0

Once the ring_clk domain also ran the SAR trials, the first conversion of the
logic testbench strobed bit_clk during a SAR trial and counted 129 strobes.
The testbench declared rst_n low at time 0, so the derived ring reset never
made a falling edge. Some of the ring domain's processes saw the first value
of the reset net and some did not, and bit_gate stayed unknown until the
first falling ring_clk edge. When the ring reset was released before the
first trial, bit_clk followed the unknown gate while ring_clk idled high.

The gate netlist does not show this, because the kit's flops reset on the
level. The testbenches now drive rst_n from unknown to low at 0.5 ns, so
every asynchronous reset in the RTL sees an edge. A testbench that holds
rst_n low from time 0 must do the same.
