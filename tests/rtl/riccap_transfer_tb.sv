// ----------------------------------------------------------------
// riccap_transfer_tb.sv  model conversions of a list of sensors
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_transfer_tb;

    localparam real CLK_PERIOD  = 1.0e9 / 32768.0;     // ns
    localparam real FRAME       = 10.0e6;              // ns, one start a frame
    localparam real FIRST_START = 100.0e3;             // ns
    localparam real START_WIDTH = 100.0e3;             // ns

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       test  = 1'b0;

    logic       busy, ready, range, fault, bitstream, bit_clk;
    logic [4:0] code, dac_code;
    logic [7:0] count;
    logic       en, sar, dsm, test_sel;
    logic       pd_q, slip_r, slip_s, ring_clk, ring_clk_r;
    real        c_sensor = 4.0;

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
    // Sensor list
    // ------------------------------------------------------------

    real sensors[$];

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != 8'd13)
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_sensors(input string file);
        string line, rest;
        real   value;
        int    handle, number, fields;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "cannot open sensor list %s", file);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            fields = $sscanf(line, "%f %s", value, rest);
            if (fields == 1 && value > 0.0)
                sensors.push_back(value);
            else if (fields > 0 || !blank(line))
                $fatal(1, "%s:%0d: expected one sensor value in pF, found %s", file, number, line);
        end
        $fclose(handle);
        if (sensors.size() == 0)
            $fatal(1, "%s holds no sensor values", file);
    endtask

    // ------------------------------------------------------------
    // Starts and results
    // ------------------------------------------------------------

    int  finished = 0;
    real started  = 0.0;

    always @(posedge ready) begin
        $display("sensor %.6f code %0d count %0d range %0d fault %0d ready_us %.3f",
                 c_sensor, code, count, range, fault, ($realtime - started) / 1.0e3);
        finished++;
    end

    // The model reads its parameter file at time 0, so its jitter is
    // cleared only once that has happened, well before the first start.
    initial begin
        string file;

        if (!$value$plusargs("sensors=%s", file))
            $fatal(1, "+sensors=FILE names the list of sensor values");
        read_sensors(file);

        #(FIRST_START / 2.0) rst_n = 1'b1;
        if (!$test$plusargs("jitter")) begin
            core.jitter_white_ppm   = 0.0;
            core.jitter_flicker_ppm = 0.0;
        end
        #(FIRST_START / 2.0);

        foreach (sensors[n]) begin
            if (busy || finished != n)
                $fatal(1, "conversion %0d had not ended when conversion %0d was due", n - 1, n);
            c_sensor = sensors[n];
            started  = $realtime;
            start    = 1'b1;
            #(START_WIDTH) start = 1'b0;
            #(FRAME - START_WIDTH);
        end
        if (busy || finished != sensors.size())
            $fatal(1, "%0d conversions ended of %0d", finished, sensors.size());
        $display("conversions = %0d", finished);
        $finish;
    end

endmodule
