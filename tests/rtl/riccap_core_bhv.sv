// ----------------------------------------------------------------
// riccap_core_bhv.sv  behavioural ring pair for logic benches
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_core_bhv (
    input  logic       en,
    input  logic       sar,
    input  logic       dsm,
    input  logic [4:0] dac_code,
    input  logic       test_sel,
    output logic       pd_q,
    output logic       fire,
    output logic       slip,
    output logic       ring_clk
);

    // ------------------------------------------------------------
    // Settings, written by the bench
    // ------------------------------------------------------------

    real c_sensor   = 4.0;     // pF
    real c_test     = 4.0;     // pF
    real time_scale = 1.0;     // 1.0 gives 20 us at 4.0 pF
    bit  shorted    = 1'b0;    // sensor ring never runs
    int  stall_peak = 0;       // sensor ring stops after this peak in the delta-sigma pass, 0 never
    bit  idle_level = 1'b1;    // ring_clk while en is low

    // ------------------------------------------------------------
    // Results of the last pass, read by the bench
    // ------------------------------------------------------------

    int valleys;               // ring_clk rising edges in the delta-sigma pass
    int ones;                  // pd_q at valleys 9 to 136
    bit slipped;

    localparam real C_BASE = 1.5;
    localparam real C_LSB  = 0.16;
    localparam real C_STEP = 0.3;
    localparam real C_SAR  = 0.08;

    function automatic real period_ns(input real c);
        return time_scale * 1000.0 * (2.0 + 4.5 * c);
    endfunction

    task automatic ring_wait(input real delay, output bit alive);
        fork
            begin #(delay); end
            begin @(negedge en); end
        join_any
        disable fork;
        alive = en;
    endtask

    initial begin
        pd_q     = 1'b0;
        fire     = 1'b0;
        slip     = 1'b0;
        ring_clk = idle_level;
    end

    // ring_clk settles a few ns after the clamps take the load
    always @(negedge en) begin
        pd_q     = 1'b0;
        fire     = 1'b0;
        slip     = 1'b0;
        ring_clk <= #5 idle_level;
    end

    // ------------------------------------------------------------
    // Both rings from the release of en
    // ------------------------------------------------------------

    always @(posedge en) begin : run
        real c_load, c_ref, t_sensor, phase;
        bit  alive, step_on, delta_sigma;
        int  peak;

        c_load      = test_sel ? c_test : c_sensor;
        c_ref       = C_BASE + C_LSB * dac_code;
        t_sensor    = period_ns(c_load);
        delta_sigma = dsm & ~sar;
        phase       = 0.0;
        step_on     = 1'b1;
        peak        = 0;
        if (delta_sigma) begin
            valleys = 0;
            ones    = 0;
            slipped = 1'b0;
        end

        if (!shorted) begin
            ring_wait(t_sensor, alive);
            while (alive) begin
                peak++;
                ring_clk = 1'b0;

                if (sar && peak == 3) begin
                    pd_q = (c_ref + C_SAR < c_load);
                    #1 fire = 1'b1;
                end

                // First-order loop, the step starts connected
                if (delta_sigma) begin
                    phase   = phase + t_sensor - period_ns(c_ref + (step_on ? C_STEP : 0.0));
                    step_on = (phase > 0.0);
                    pd_q    = step_on;
                    if (phase > t_sensor || phase < -t_sensor) begin
                        slip    = 1'b1;
                        slipped = 1'b1;
                    end
                end

                if (delta_sigma && stall_peak != 0 && peak >= stall_peak)
                    disable run;

                ring_wait(t_sensor / 2.0, alive);
                if (!alive)
                    disable run;
                ring_clk = 1'b1;
                if (delta_sigma) begin
                    valleys++;
                    if (valleys > 8 && valleys <= 136)
                        ones += pd_q;
                end

                ring_wait(t_sensor / 2.0, alive);
            end
        end
    end

endmodule
