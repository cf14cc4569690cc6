// ----------------------------------------------------------------
// riccap_ctrl_tb.sv  self-checking testbench of riccap_ctrl
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_ctrl_tb;

    localparam real CLK_PERIOD = 1.0e9 / 32768.0;      // ns
    localparam real FRAME      = 10.0e6;               // ns
    localparam real HANG_LIMIT = 12.0e6;               // ns

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       test  = 1'b0;

    logic       busy, ready, range, fault, bitstream, bit_clk;
    logic [4:0] code, dac_code;
    logic [7:0] count;
    logic       en, sar, dsm, test_sel;
    logic       pd_q, fire, slip, ring_clk;

    riccap_ctrl dut (.*);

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
    // Bookkeeping
    // ------------------------------------------------------------

    int  failures;
    int  checks;
    int  sar_steps, dsm_passes, strobes, starts;
    bit  stream[$];
    real start_time, en_fall_time;
    bit  test_sel_at_start;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL  %0.1f us  %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic bit outputs_known();
        return (^{busy, ready, code, count, range, fault, bitstream,
                  bit_clk, en, sar, dsm, dac_code, test_sel}) !== 1'bx;
    endfunction

    always @(posedge busy) begin
        starts++;
        #1 test_sel_at_start = test_sel;
    end

    always @(negedge en) en_fall_time = $realtime;

    always @(posedge en) begin
        if (sar) sar_steps++;
        if (dsm) dsm_passes++;
        if (busy && en_fall_time > start_time)
            check($realtime - en_fall_time > 0.99 * CLK_PERIOD &&
                  $realtime - en_fall_time < 1.01 * CLK_PERIOD, "en low for one clk period");
        check(test_sel === test_sel_at_start, "test_sel held through the conversion");
    end

    always @(posedge bit_clk) begin
        check(dsm === 1'b1, "bit_clk only in the delta-sigma pass");
        strobes++;
        stream.push_back(bitstream);
    end

    // ------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------

    function automatic int sar_code(input real c);
        int result = 0;
        for (int b = 4; b >= 0; b--)
            if (1.5 + 0.16 * (result | (1 << b)) + 0.08 < c)
                result |= (1 << b);
        return result;
    endfunction

    function automatic int stream_ones();
        int total = 0;
        for (int i = stream.size() - 128; i < stream.size(); i++)
            if (i >= 0) total += stream[i];
        return total;
    endfunction

    // ------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------

    task automatic convert(output real took);
        sar_steps  = 0;
        dsm_passes = 0;
        strobes    = 0;
        stream.delete();

        @(negedge clk);
        start      = 1'b1;
        start_time = $realtime;
        repeat (4) @(negedge clk);
        start = 1'b0;

        fork
            wait (busy === 1'b0 && ready === 1'b1);
            #(HANG_LIMIT);
        join_any
        disable fork;
        took = $realtime - start_time;
        check(busy === 1'b0 && ready === 1'b1, "conversion ends");
        #(CLK_PERIOD);
    endtask

    task automatic expect_normal(input string name, input real c_eff, input real took);
        int   code_expected = sar_code(c_eff);
        real  residue       = (c_eff - 1.5 - 0.16 * code_expected) / 0.3;
        real  error         = count - 128.0 * residue;
        $display("%-28s code %2d  count %3d  balance %6.2f  %0.3f ms",
                 name, code, count, 128.0 * residue, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b0, {name, ": no fault"});
        check(range === 1'b0, {name, ": in range"});
        check(code === code_expected, $sformatf("%s: code %0d, expected %0d", name, code, code_expected));
        check(count === core.ones, $sformatf("%s: count %0d, stand-in %0d", name, count, core.ones));
        check(error <= 2.0 && error >= -2.0,
              $sformatf("%s: count %0d against balance %0.2f", name, count, 128.0 * residue));
        check(sar_steps == 5 && dsm_passes == 1,
              $sformatf("%s: %0d SAR steps and %0d passes", name, sar_steps, dsm_passes));
        check(strobes == 135 || strobes == 136, $sformatf("%s: %0d strobes", name, strobes));
        check(stream_ones() == count, $sformatf("%s: bitstream ones %0d", name, stream_ones()));
        check(took < FRAME, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && sar === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
        check(bit_clk === 1'b0 && bitstream === 1'b0, {name, ": bitstream idle"});
    endtask

    task automatic expect_range(input string name, input int code_expected,
                                input int count_expected, input real took);
        $display("%-28s code %2d  count %3d  range %b  %0.3f ms", name, code, count, range, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b0, {name, ": no fault"});
        check(range === 1'b1, {name, ": range set"});
        check(code === code_expected, $sformatf("%s: code %0d, expected %0d", name, code, code_expected));
        check(count === count_expected, $sformatf("%s: count %0d, expected %0d", name, count, count_expected));
        check(core.slipped === 1'b1, {name, ": stand-in slipped"});
        check(took < FRAME, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
    endtask

    task automatic expect_fault(input string name, input real limit, input real took);
        $display("%-28s fault %b  %0.3f ms", name, fault, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b1, {name, ": fault set"});
        check(range === 1'b0 && count === 8'd0, {name, ": no count"});
        check(took < limit, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && sar === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
    endtask

    task automatic expect_reset_values(input string name);
        check({busy, ready, code, count, range, fault, en, sar, dsm, dac_code, test_sel,
               bitstream, bit_clk} === '0, {name, ": reset values"});
    endtask

    task automatic normal(input string name, input real c);
        real took;
        core.c_sensor = c;
        convert(took);
        expect_normal(name, c, took);
    endtask

    // ------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------

    initial begin : cases
        real took;
        int  starts_before;

        #(3.3 * CLK_PERIOD);
        expect_reset_values("power-up");
        rst_n = 1'b1;
        #(3.0 * CLK_PERIOD);

        // Normal conversions
        normal("1.6 pF", 1.6);
        normal("2.0 pF", 2.0);
        normal("3.1 pF", 3.1);
        normal("4.0 pF", 4.0);
        normal("5.0 pF", 5.0);
        normal("5.8 pF", 5.8);
        normal("6.5 pF", 6.5);

        core.idle_level = 1'b0;
        normal("4.0 pF, ring_clk idle low", 4.0);
        core.idle_level = 1'b1;

        // Slowest ring, 55 us at 6.5 pF
        core.time_scale = 55.0e3 / core.period_ns(6.5);
        normal("6.5 pF, slowest ring", 6.5);
        normal("1.6 pF, slowest ring", 1.6);
        core.time_scale = 1.0;

        // Start while busy
        starts_before = starts;
        core.c_sensor = 3.1;
        fork
            convert(took);
            begin
                #(300.0e3);
                start = 1'b1; #(4.0 * CLK_PERIOD); start = 1'b0;
                #(1.7e6);
                start = 1'b1; #(4.0 * CLK_PERIOD); start = 1'b0;
            end
        join
        expect_normal("start while busy", 3.1, took);
        #(1.0e6);
        check(starts == starts_before + 1 && busy === 1'b0, "start while busy: one conversion");

        starts_before = starts;
        fork
            convert(took);
            begin
                #(6.0 * CLK_PERIOD);
                start = 1'b1;
                #(1.2 * FRAME);
                start = 1'b0;
            end
        join
        check(starts == starts_before + 1 && busy === 1'b0, "start held high: one conversion");

        // Reset in the SAR pass and in the delta-sigma pass
        for (int i = 0; i < 2; i++) begin
            core.c_sensor = 4.0;
            fork
                convert(took);
                begin
                    #(i == 0 ? 300.0e3 : 2.0e6);
                    rst_n = 1'b0;
                end
            join_any
            #10;
            expect_reset_values(i == 0 ? "reset in SAR" : "reset in delta-sigma");
            #(2.5 * CLK_PERIOD);
            expect_reset_values(i == 0 ? "reset in SAR, held" : "reset in delta-sigma, held");
            disable fork;
            rst_n = 1'b1;
            #(3.0 * CLK_PERIOD);
            check(busy === 1'b0 && en === 1'b0, "idle after reset");
            normal(i == 0 ? "after reset in SAR" : "after reset in delta-sigma", 4.0);
        end

        // test toggled during the conversion
        core.c_sensor = 2.0;
        test = 1'b1;
        fork
            convert(took);
            begin
                #(1.0e6) test = 1'b0;
                #(4.0e6) test = 1'b1;
                #(1.0e6) test = 1'b0;
            end
        join
        expect_normal("test held high", 4.0, took);
        check(test_sel === 1'b1, "test held high: test_sel");

        fork
            convert(took);
            begin
                #(0.6e6) test = 1'b1;
                #(5.0e6) test = 1'b0;
                #(0.1e6) test = 1'b1;
            end
        join
        expect_normal("test held low", 2.0, took);
        check(test_sel === 1'b0, "test held low: test_sel");
        test = 1'b0;

        // Out of span
        core.c_sensor = 0.3;
        convert(took);
        expect_range("open sensor", 0, 0, took);

        core.c_sensor = 8.0;
        convert(took);
        expect_range("8 pF", 31, 128, took);

        core.c_sensor = 7.0;
        convert(took);
        expect_range("7 pF, slip after counting", 31, 128, took);

        core.c_sensor = 1.45;
        convert(took);
        expect_range("1.45 pF, slip after counting", 0, 0, took);

        // Faults
        core.c_sensor = 4.0;
        core.shorted  = 1'b1;
        convert(took);
        expect_fault("shorted sensor", 12.0 * CLK_PERIOD, took);
        core.shorted  = 1'b0;

        core.stall_peak = 50;
        convert(took);
        expect_fault("ring stops in delta-sigma", FRAME, took);
        core.stall_peak = 0;

        normal("after faults", 4.0);

        $display("checks = %0d", checks);
        if (checks < 100)
            $fatal(1, "too few checks ran");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
