// ----------------------------------------------------------------
// riccap_cosim.sv  riccap_ctrl top for ngspice d_cosim
// ----------------------------------------------------------------

// The shim reports a time reversal whenever ngspice rejects a step by more
// than one tick, so the tick is made longer than any rejected step.
`timescale 100ns / 100ns

// d_cosim takes the inputs, then the outputs, in this order, with
// every vector MSB first. +vcd+FILE in sim_args dumps the logic.
module riccap_cosim (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       test,
    input  wire       pd_q,
    input  wire       slip_r,
    input  wire       slip_s,
    input  wire       ring_clk,
    input  wire       ring_clk_r,
    output wire       en,
    output wire       sar,
    output wire       dsm,
    output wire [4:0] dac_code,
    output wire       test_sel,
    output wire       busy,
    output wire       ready,
    output wire [4:0] code,
    output wire [7:0] count,
    output wire       range,
    output wire       fault,
    output wire       bitstream,
    output wire       bit_clk
);

    riccap_ctrl ctrl (.*);

    string vcd_file;

    initial begin
        if ($value$plusargs("vcd+%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, ctrl);
        end
    end

endmodule
