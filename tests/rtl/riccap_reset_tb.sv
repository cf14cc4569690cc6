// ----------------------------------------------------------------
// riccap_reset_tb.sv  unknown outputs of riccap_ctrl after reset
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_reset_tb;

    localparam real CLK_PERIOD = 1.0e9 / 32768.0;      // ns

    logic       clk, rst_n, start, test, pd_q, slip_r, slip_s, ring_clk, ring_clk_r;

    wire        busy, ready, range, fault, bitstream, bit_clk;
    wire  [4:0] code, dac_code;
    wire  [7:0] count;
    wire        en, sar, dsm, test_sel;

    riccap_ctrl dut (.*);

    wire [27:0] outputs = {busy, ready, code, count, range, fault, bitstream,
                           bit_clk, en, sar, dsm, dac_code, test_sel};

    int unknowns;
    int mismatches;
    int checks;
    int seed = 7;

    // ------------------------------------------------------------
    // Checks and stimulus
    // ------------------------------------------------------------

    task automatic check_outputs(input bit in_reset, input string phase);
        int bad = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                bad++;
        checks++;
        unknowns += bad;
        if (bad != 0)
            $display("unknown  %0.1f us  %s  outputs %b", $realtime / 1000.0, phase, outputs);
        if (in_reset && outputs !== '0) begin
            mismatches++;
            $display("not reset  %0.1f us  %s  outputs %b", $realtime / 1000.0, phase, outputs);
        end
    endtask

    function automatic logic any_value();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic bit_value();
        return $random(seed) & 1;
    endfunction

    initial begin : sequence_of_phases
        {clk, rst_n, start, test, pd_q, slip_r, slip_s, ring_clk, ring_clk_r} = 'x;

        // Reset with every other input unknown
        #100 rst_n = 1'b0;
        #10  check_outputs(1'b1, "reset, inputs x");
        #(10.0 * CLK_PERIOD);
        check_outputs(1'b1, "reset, inputs x, held");

        // Reset with every other input random, x and z included
        for (int i = 0; i < 400; i++) begin
            {clk, start, test, pd_q, slip_r, slip_s, ring_clk, ring_clk_r} =
                {any_value(), any_value(), any_value(), any_value(),
                 any_value(), any_value(), any_value(), any_value()};
            #(CLK_PERIOD / 4.0);
            check_outputs(1'b1, "reset, inputs random");
        end

        // Released, core inputs unknown
        {clk, start, test} = 3'b000;
        {pd_q, slip_r, slip_s, ring_clk, ring_clk_r} = 'x;
        #(CLK_PERIOD);
        rst_n = 1'b1;
        for (int i = 0; i < 200; i++) begin
            #(CLK_PERIOD / 2.0) clk = ~clk;
            test = 1'bx;
            check_outputs(1'b0, "released, core inputs x");
        end

        // Released, every input random, conversions running
        for (int i = 0; i < 20000; i++) begin
            #(CLK_PERIOD / 8.0);
            if (i % 4 == 0) clk = ~clk;
            {start, test, pd_q, slip_r, slip_s} =
                {bit_value(), bit_value(), bit_value(), bit_value(), bit_value()};
            if (i % 256 < 128) start = 1'b0;
            ring_clk   = bit_value();
            ring_clk_r = bit_value();
            check_outputs(1'b0, "released, inputs random");
        end

        // Reset again with every other input unknown
        {clk, start, test, pd_q, slip_r, slip_s, ring_clk, ring_clk_r} = 'x;
        rst_n = 1'b0;
        #10 check_outputs(1'b1, "second reset, inputs x");
        #(5.0 * CLK_PERIOD);
        check_outputs(1'b1, "second reset, inputs x, held");

        if (checks < 20000)
            $fatal(1, "reset test did not run its checks");
        $display("checks = %0d", checks);
        $display("reset_mismatches = %0d", mismatches);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
