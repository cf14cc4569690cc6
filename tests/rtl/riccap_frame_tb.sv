// ----------------------------------------------------------------
// riccap_frame_tb.sv  one 10 ms frame of activity for power
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_frame_tb;

    localparam real CLK_PERIOD = 1.0e9 / 32768.0;      // ns
    localparam real FRAME      = 10.0e6;               // ns

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       test  = 1'b0;

    wire        busy, ready, range, fault, bitstream, bit_clk;
    wire  [4:0] code, dac_code;
    wire  [7:0] count;
    wire        en, sar, dsm, test_sel;
    wire        pd_q, fire, slip, ring_clk;

    riccap_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .test      (test),
        .busy      (busy),
        .ready     (ready),
        .code      (code),
        .count     (count),
        .range     (range),
        .fault     (fault),
        .bitstream (bitstream),
        .bit_clk   (bit_clk),
        .pd_q      (pd_q),
        .fire      (fire),
        .slip      (slip),
        .ring_clk  (ring_clk),
        .en        (en),
        .sar       (sar),
        .dsm       (dsm),
        .dac_code  (dac_code),
        .test_sel  (test_sel)
    );

    riccap_core_bhv core (
        .en       (en),
        .sar      (sar),
        .dsm      (dsm),
        .dac_code (dac_code),
        .test_sel (test_sel),
        .pd_q     (pd_q),
        .fire     (fire),
        .slip     (slip),
        .ring_clk (ring_clk)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------
    // One frame at 4.0 pF, dump from its first edge to its end
    // ------------------------------------------------------------

    string vcd_file;
    real   frame_start, ready_time;

    initial begin : frame
        core.c_sensor = 4.0;
        #(3.3 * CLK_PERIOD) rst_n = 1'b1;
        #(3.0 * CLK_PERIOD);
        @(negedge clk);

        frame_start = $realtime;
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end

        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;

        wait (ready === 1'b1);
        ready_time = $realtime - frame_start;
        #(frame_start + FRAME - $realtime);

        if (busy !== 1'b0 || fault !== 1'b0 || range !== 1'b0)
            $fatal(1, "frame conversion did not complete");
        $display("frame: code %0d  count %0d  ready at %0.3f ms", code, count, ready_time / 1.0e6);
        $display("frame_ms = %0.3f", ($realtime - frame_start) / 1.0e6);
        $dumpflush;
        $finish;
    end

endmodule
