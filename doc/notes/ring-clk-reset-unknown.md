# bit_clk unknown after power-up

With rst_n low from time 0, the ring_clk domain's derived reset never produced
an edge, so bit_clk stayed x in the reset test. The output gate of bit_clk now
includes the reset term itself.
