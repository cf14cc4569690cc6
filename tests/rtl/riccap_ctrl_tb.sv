// ----------------------------------------------------------------
// riccap_ctrl_tb.sv  self-checking testbench of riccap_ctrl
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_ctrl_tb;

    localparam real CLK_PERIOD = 1.0e9 / 32768.0;      // ns
    localparam real FRAME      = 10.0e6;               // ns
    localparam real HANG_LIMIT = 12.0e6;               // ns
    localparam real SLOWEST    = 55.0e3;               // ns, ring period at 6.5 pF, slow corner

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       test  = 1'b0;

    logic       busy, ready, range, fault, bitstream, bit_clk;
    logic [4:0] code, dac_code;
    logic [7:0] count;
    logic       en, sar, dsm, test_sel;
    logic       pd_q, slip_r, slip_s, ring_clk, ring_clk_r;
    real        c_sensor = 4.0;                        // pF

    riccap_ctrl dut (.*);

    riccap_model model (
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
    // Bookkeeping
    // ------------------------------------------------------------

    int  failures;
    int  checks;
    int  sar_steps, dsm_passes, strobes, starts;
    bit  stream[$];
    real start_time, en_fall_time, clk_rise_time, en_delay;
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

    always @(posedge clk) clk_rise_time = $realtime;

    always @(negedge en) en_fall_time = $realtime;

    always @(posedge en) begin
        en_delay = $realtime - clk_rise_time;
        if (sar) sar_steps++;
        if (dsm) dsm_passes++;
        if (busy && en_fall_time > start_time)
            check($realtime - en_fall_time > 0.99 * CLK_PERIOD &&
                  $realtime - en_fall_time < 1.01 * CLK_PERIOD, "en low for one clk period");
        check(test_sel === test_sel_at_start, "test_sel held through the conversion");
    end

    // Third valleys of SAR trials, those within 5 ns of a rising clk
    // edge, and the slips the model had raised by then
    int  trial_valleys, thirds_near_edge, trials_slip_r, trials_slip_s, trials_both_slips;

    always @(posedge en)
        if (sar) trial_valleys = 0;

    always @(posedge ring_clk)
        if (en && sar) begin
            trial_valleys++;
            if (trial_valleys == 3) begin
                trials_slip_r     += slip_r;
                trials_slip_s     += slip_s;
                trials_both_slips += slip_r & slip_s;
                #5;
                if ($realtime - clk_rise_time < 10.0)
                    thirds_near_edge++;
            end
        end

    always @(posedge bit_clk) begin
        check(dsm === 1'b1, "bit_clk only in the delta-sigma pass");
        strobes++;
        stream.push_back(bitstream);
    end

    // Model decisions at valleys 9 to 136 of the pass, and its first slip
    int  valleys, ones, slip_valley;
    bit  slipped;

    always @(posedge en)
        if (dsm) begin
            valleys     = 0;
            ones        = 0;
            slip_valley = 0;
            slipped     = 1'b0;
        end

    always @(posedge ring_clk)
        if (en && dsm) begin
            valleys++;
            if (valleys > 8 && valleys <= 136)
                ones += pd_q;
        end

    always @(posedge slip_r or posedge slip_s)
        if (en && dsm && !slipped) begin
            slipped     = 1'b1;
            slip_valley = valleys;
        end

    // ------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------

    function automatic real sensor_period(input real c);
        return model.sensor_t0_ns + model.sensor_k_ns_per_pf * c;
    endfunction

    function automatic real reference_period(input int code_value, input bit offset);
        real load = model.c_base_pf + model.c_unit_pf * code_value + (offset ? model.c_sar_pf : 0.0);
        return model.ref_t0_ns + model.ref_k_ns_per_pf * load;
    endfunction

    // A trial is kept when the reference's third peak comes first
    function automatic int sar_code(input real c);
        int result = 0;
        for (int b = 4; b >= 0; b--)
            if ((model.ref_start_periods + 2.0) * reference_period(result | (1 << b), 1'b1) <
                (model.sensor_start_periods + 2.0) * sensor_period(c))
                result |= (1 << b);
        return result;
    endfunction

    // Ones in 128 decisions at which the average reference period meets the sensor's
    function automatic real balance(input real c, input int code_value);
        real step = model.ref_k_ns_per_pf * model.ref_step_pf - model.sensor_k_ns_per_pf * model.sensor_step_pf;
        return 128.0 * (sensor_period(c) - reference_period(code_value, 1'b0)) / step;
    endfunction

    function automatic int stream_ones();
        int total = 0;
        foreach (stream[i])
            total += stream[i];
        return total;
    endfunction

    // ------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------

    task automatic convert(output real took);
        sar_steps         = 0;
        dsm_passes        = 0;
        strobes           = 0;
        thirds_near_edge  = 0;
        trials_slip_r     = 0;
        trials_slip_s     = 0;
        trials_both_slips = 0;
        stream.delete();
        ones            = 0;
        valleys         = 0;
        slipped         = 1'b0;
        slip_valley     = 0;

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
        real  ones_expected = balance(c_eff, code_expected);
        real  error         = count - ones_expected;
        $display("%-36s code %2d  count %3d  balance %6.2f  %0.3f ms",
                 name, code, count, ones_expected, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b0, {name, ": no fault"});
        check(range === 1'b0, {name, ": in range"});
        check(code === code_expected, $sformatf("%s: code %0d, expected %0d", name, code, code_expected));
        check(count === ones, $sformatf("%s: count %0d, model %0d", name, count, ones));
        check(error <= 2.0 && error >= -2.0,
              $sformatf("%s: count %0d against balance %0.2f", name, count, ones_expected));
        check(slipped === 1'b0, {name, ": model did not slip"});
        check(sar_steps == 5 && dsm_passes == 1,
              $sformatf("%s: %0d SAR steps and %0d passes", name, sar_steps, dsm_passes));
        check(strobes == 128, $sformatf("%s: %0d strobes", name, strobes));
        check(stream_ones() == count, $sformatf("%s: strobed ones %0d", name, stream_ones()));
        check(took < FRAME, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && sar === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
        check(bit_clk === 1'b0 && bitstream === 1'b0, {name, ": bitstream idle"});
    endtask

    // A slip ends the pass early, so its strobes stop short of 128
    task automatic expect_range(input string name, input int code_expected, input int count_expected,
                                input bit slip_expected, input real took);
        $display("%-36s code %2d  count %3d  range %b  slip at valley %0d  %0.3f ms",
                 name, code, count, range, slip_valley, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b0, {name, ": no fault"});
        check(range === 1'b1, {name, ": range set"});
        check(code === code_expected, $sformatf("%s: code %0d, expected %0d", name, code, code_expected));
        check(count === count_expected, $sformatf("%s: count %0d, expected %0d", name, count, count_expected));
        check(slipped === slip_expected, $sformatf("%s: model slipped %b", name, slipped));
        if (slip_expected) begin
            check(strobes < 128, $sformatf("%s: %0d strobes", name, strobes));
        end else begin
            check(strobes == 128, $sformatf("%s: %0d strobes", name, strobes));
            check(stream_ones() == count, $sformatf("%s: strobed ones %0d", name, stream_ones()));
        end
        check(took < FRAME, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
    endtask

    task automatic expect_fault(input string name, input real limit, input real took);
        $display("%-36s fault %b  range %b  count %3d  slip at valley %0d  %0.3f ms",
                 name, fault, range, count, slip_valley, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b1, {name, ": fault set"});
        check(range === 1'b0 && count === 8'd0, {name, ": no count"});
        check(took < limit, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && sar === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
    endtask

    // A time-out while sensor valleys still arrive reads as the span's top
    task automatic expect_slow(input string name, input int steps_expected, input int passes_expected,
                               input real took);
        $display("%-36s code %2d  count %3d  range %b  fault %b  %0.3f ms",
                 name, code, count, range, fault, took / 1.0e6);
        check(outputs_known(), {name, ": outputs known"});
        check(fault === 1'b0, {name, ": no fault"});
        check(range === 1'b1 && code === 5'd31 && count === 8'd128, {name, ": range, code 31, count 128"});
        check(sar_steps == steps_expected && dsm_passes == passes_expected,
              $sformatf("%s: %0d SAR steps and %0d passes", name, sar_steps, dsm_passes));
        check(took < FRAME, $sformatf("%s: took %0.3f ms", name, took / 1.0e6));
        check(en === 1'b0 && sar === 1'b0 && dsm === 1'b0, {name, ": rings stopped"});
        check(bit_clk === 1'b0 && bitstream === 1'b0, {name, ": bitstream idle"});
    endtask

    task automatic expect_reset_values(input string name);
        check({busy, ready, code, count, range, fault, en, sar, dsm, dac_code, test_sel,
               bitstream, bit_clk} === '0, {name, ": reset values"});
    endtask

    task automatic normal(input string name, input real c);
        real took;
        c_sensor = c;
        convert(took);
        expect_normal(name, c, took);
    endtask

    // Both rings' periods scaled together, which keeps every decision
    real sensor_t0, sensor_k, reference_t0, reference_k;

    task automatic keep_periods();
        sensor_t0      = model.sensor_t0_ns;
        sensor_k       = model.sensor_k_ns_per_pf;
        reference_t0   = model.ref_t0_ns;
        reference_k    = model.ref_k_ns_per_pf;
    endtask

    task automatic scale_rings(input real factor);
        model.sensor_t0_ns       = factor * sensor_t0;
        model.sensor_k_ns_per_pf = factor * sensor_k;
        model.ref_t0_ns          = factor * reference_t0;
        model.ref_k_ns_per_pf    = factor * reference_k;
    endtask

    // Scales the rings so that the third sensor valley of every SAR
    // trial lands at offset ns from a rising clk edge. en rises en_delay
    // after its own edge.
    task automatic sar_near_edge(input string name, input real c, input real offset);
        real third_after;
        third_after = (model.sensor_start_periods + 2.0 + model.sensor_duty) * sensor_period(c);
        scale_rings((3.0 * CLK_PERIOD + offset - en_delay) / third_after);
        normal(name, c);
        check(thirds_near_edge == 5,
              $sformatf("%s: %0d of 5 third valleys near a clk edge", name, thirds_near_edge));
        scale_rings(1.0);
    endtask

    // ------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------

    initial begin : cases
        real took, sensor_start, reference_start;
        int  starts_before;

        // Model at its built-in values, jitter off
        #1;
        model.jitter_white_ppm   = 0.0;
        model.jitter_flicker_ppm = 0.0;
        keep_periods();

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

        for (int i = 0; i < 50; i++)
            normal($sformatf("span, %0.2f pF", 1.55 + 0.1 * i), 1.55 + 0.1 * i);

        model.idle_level = 1'b0;
        normal("4.0 pF, ring_clk idle low", 4.0);
        model.idle_level = 1'b1;

        // Slowest ring, first peak 1.5 periods after en as the SAR time-out assumes
        sensor_start                = model.sensor_start_periods;
        reference_start             = model.ref_start_periods;
        model.sensor_start_periods  = 1.5;
        model.ref_start_periods     = 1.5;
        scale_rings(SLOWEST / sensor_period(6.5));
        normal("6.5 pF, slowest ring", 6.5);
        normal("1.6 pF, slowest ring", 1.6);
        scale_rings(1.0);
        model.sensor_start_periods  = sensor_start;
        model.ref_start_periods     = reference_start;

        // Third valley against a clk edge
        sar_near_edge("third valley 2 ns before clk", 5.0, -2.0);
        sar_near_edge("third valley 1 ns after clk", 5.0, 1.0);
        sar_near_edge("third valley 0.5 ns before clk", 5.0, -0.5);
        sar_near_edge("third valley at clk, 2.2 pF", 2.2, 0.0);

        // Slips within the first three peaks of a trial decide it
        normal("6.5 pF, reference slips in SAR", 6.5);
        check(trials_slip_r > 0 && trials_slip_s == 0,
              $sformatf("6.5 pF: %0d trials with slip_r, %0d with slip_s", trials_slip_r, trials_slip_s));
        normal("1.6 pF, sensor slips in SAR", 1.6);
        check(trials_slip_s > 0 && trials_slip_r == 0,
              $sformatf("1.6 pF: %0d trials with slip_r, %0d with slip_s", trials_slip_r, trials_slip_s));

        // Start while busy
        starts_before = starts;
        c_sensor = 3.1;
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

        // Reset in each state
        for (int i = 0; i < 5; i++) begin
            string name;
            bit    in_state;
            c_sensor = 4.0;
            name = i == 0 ? "reset in IDLE"     :
                   i == 1 ? "reset in SAR_LOAD" :
                   i == 2 ? "reset in SAR_WAIT" :
                   i == 3 ? "reset in DSM_LOAD" : "reset in DSM_RUN";
            if (i == 0) begin
                convert(took);
                in_state = busy === 1'b0 && ready === 1'b1 && count !== 8'd0;
            end else begin
                fork
                    convert(took);
                    begin
                        case (i)
                            1: @(posedge busy);
                            2: @(posedge en);
                            3: @(posedge dsm);
                            4: begin
                                do @(posedge en); while (dsm !== 1'b1);
                                #(1.0e6);
                            end
                        endcase
                        #(CLK_PERIOD / 4.0);
                    end
                join_any
                disable fork;
                start = 1'b0;
                case (i)
                    1: in_state = busy && sar && !en;
                    2: in_state = busy && sar && en;
                    3: in_state = busy && dsm && !en;
                    4: in_state = busy && dsm && en;
                endcase
            end
            check(in_state, {name, ": state reached"});
            rst_n = 1'b0;
            #10;
            expect_reset_values(name);
            #(2.5 * CLK_PERIOD);
            expect_reset_values({name, ", held"});
            rst_n = 1'b1;
            #(3.0 * CLK_PERIOD);
            check(busy === 1'b0 && en === 1'b0, {name, ": idle after release"});
            normal({"after ", name}, 4.0);
        end

        // test toggled during the conversion
        c_sensor = 2.0;
        test = 1'b1;
        fork
            convert(took);
            begin
                #(1.0e6) test = 1'b0;
                #(4.0e6) test = 1'b1;
                #(1.0e6) test = 1'b0;
            end
        join
        expect_normal("test held high", model.c_test_pf, took);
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
        c_sensor = 0.2;
        convert(took);
        expect_range("open sensor, 0.2 pF", 0, 0, 1'b1, took);

        c_sensor = 1.0;
        convert(took);
        expect_range("1.0 pF", 0, 0, 1'b1, took);

        c_sensor = 1.45;
        convert(took);
        expect_range("1.45 pF, slip after counting", 0, 0, 1'b1, took);

        c_sensor = 1.495;
        convert(took);
        expect_range("1.495 pF, no slip", 0, 0, 1'b0, took);

        c_sensor = 6.8;
        convert(took);
        expect_range("6.8 pF, no slip", 31, 128, 1'b0, took);

        c_sensor = 7.0;
        convert(took);
        expect_range("7.0 pF", 31, 128, 1'b1, took);

        c_sensor = 8.0;
        convert(took);
        expect_range("8 pF", 31, 128, 1'b1, took);

        // Sensors too slow for the frame. Both rings are slowed, so that
        // the SAR keeps its bits and the pass stays balanced.
        c_sensor = 6.5;
        scale_rings(1.0);
        scale_rings(85.0e3 / sensor_period(6.5));
        convert(took);
        expect_slow("slow sensor, SAR trial times out", 1, 0, took);

        scale_rings(1.0);
        scale_rings(105.0e3 / sensor_period(6.5));
        convert(took);
        expect_slow("slow sensor, 105 us period", 1, 0, took);

        scale_rings(1.0);
        scale_rings(63.0e3 / sensor_period(6.5));
        convert(took);
        expect_slow("slow sensor, pass times out", 5, 1, took);

        model.stall_peak = 100;
        convert(took);
        expect_fault("slow sensor stops in the pass", FRAME, took);
        model.stall_peak = 0;
        scale_rings(1.0);

        // Faults, through the model's bench hooks
        c_sensor      = 4.0;
        model.shorted = 1'b1;
        convert(took);
        expect_fault("shorted sensor", 15.0 * CLK_PERIOD, took);
        model.shorted = 1'b0;

        model.stall_peak = 50;
        convert(took);
        expect_fault("sensor stops in the pass", FRAME, took);

        model.hook_run   = 3;
        model.stall_peak = 2;
        convert(took);
        expect_fault("sensor stops in SAR trial 3", 35.0 * CLK_PERIOD, took);
        model.stall_peak = 0;

        model.hook_run          = 1;
        model.reference_stopped = 1'b1;
        convert(took);
        expect_fault("reference stopped in SAR trial 1", 15.0 * CLK_PERIOD, took);

        model.hook_run = 0;
        convert(took);
        expect_fault("reference stopped in the pass", FRAME, took);
        model.reference_stopped = 1'b0;

        // Two extra sensor peaks after the reference slipped
        c_sensor          = 6.5;
        model.hook_run    = 1;
        model.upset_peak  = 2;
        model.upset_extra = 2;
        convert(took);
        expect_fault("both slips in SAR trial 1", 15.0 * CLK_PERIOD, took);
        check(trials_both_slips == 1, $sformatf("both slips: %0d trials with both", trials_both_slips));
        model.hook_run    = 0;
        model.upset_peak  = 0;
        model.upset_extra = 1;

        c_sensor = 4.0;
        for (int peak = 24; peak <= 120; peak += 24) begin
            model.upset_peak  = peak;
            model.upset_extra = 1;
            convert(took);
            expect_fault($sformatf("extra sensor peak %0d at balance", peak), FRAME, took);

            model.upset_extra = 0;
            convert(took);
            expect_fault($sformatf("missing sensor peak %0d at balance", peak), FRAME, took);
        end
        model.upset_peak  = 0;
        model.upset_extra = 1;

        normal("after faults", 4.0);

        $display("checks = %0d", checks);
        if (checks < 12000)
            $fatal(1, "too few checks ran");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
