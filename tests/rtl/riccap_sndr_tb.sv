// ----------------------------------------------------------------
// riccap_sndr_tb.sv  model conversions of a moving sensor
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_sndr_tb;

    localparam real CLK_PERIOD  = 1.0e9 / 32768.0;     // ns
    localparam real FRAME       = 10.0e6;              // ns, one start a frame
    localparam real FIRST_START = 100.0e3;             // ns
    localparam real START_WIDTH = 100.0e3;             // ns
    localparam real UPDATE      = 1.0e3;               // ns, sensor value step
    localparam real FREQUENCY   = 3.0;                 // Hz
    localparam real PI          = 3.141592653589793;

    // Record, which plusargs can change (+mean_pf, +amplitude_pf, +conversions)
    real mean        = 4.0;                            // pF
    real amplitude   = 0.14;                           // pF, 280 fF peak to peak
    int  conversions = 1000;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       test  = 1'b0;

    logic       busy, ready, range, fault, bitstream, bit_clk;
    logic [4:0] code, dac_code;
    logic [7:0] count;
    logic       en, sar, dsm, test_sel;
    logic       pd_q, slip_r, slip_s, ring_clk, ring_clk_r;
    real        c_sensor;

    riccap_ctrl dut (.*);

    riccap_model core (
        .en         (en),
        .sar        (sar),
        .dsm        (dsm),
        .dac_code   (dac_code),
        .test_sel   (test_sel),
        .c_sensor   (c_sensor),
        .pd_q       (pd_q),
        .slip_r     (slip_r),
        .slip_s     (slip_s),
        .ring_clk   (ring_clk),
        .ring_clk_r (ring_clk_r)
    );

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // Reset falls from unknown after time 0, so that every asynchronous
    // reset sees an edge whatever the order of the first processes
    initial #0.5 rst_n = 1'b0;

    // ------------------------------------------------------------
    // Sensor
    // ------------------------------------------------------------

    // The phase is taken from the first start, so that conversion n
    // begins at n frames on the sine's own time axis.
    initial begin
        if ($test$plusargs("mean_pf=") && !$value$plusargs("mean_pf=%f", mean))
            $fatal(1, "+mean_pf needs a number");
        if ($test$plusargs("amplitude_pf=") && !$value$plusargs("amplitude_pf=%f", amplitude))
            $fatal(1, "+amplitude_pf needs a number");
        if ($test$plusargs("conversions=") && !$value$plusargs("conversions=%d", conversions))
            $fatal(1, "+conversions needs a number");
        c_sensor = mean;
    end

    always #(UPDATE)
        c_sensor = mean + amplitude * $sin(2.0 * PI * FREQUENCY * ($realtime - FIRST_START) * 1.0e-9);

    // ------------------------------------------------------------
    // Starts and results
    // ------------------------------------------------------------

    int finished = 0;

    always @(posedge ready) begin
        $display("conversion %0d code %0d count %0d range %0d fault %0d",
                 finished, code, count, range, fault);
        finished++;
    end

    initial begin
        #(FIRST_START / 2.0) rst_n = 1'b1;
        #(FIRST_START / 2.0);
        for (int n = 0; n < conversions; n++) begin
            start = 1'b1;
            #(START_WIDTH) start = 1'b0;
            #(FRAME - START_WIDTH);
        end
        $display("conversions = %0d", finished);
        $finish;
    end

endmodule
