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
    output logic       slip_r,
    output logic       slip_s,
    output logic       ring_clk
);

    // ------------------------------------------------------------
    // Settings, written by the bench
    // ------------------------------------------------------------

    real c_sensor      = 4.0;     // pF
    real c_test        = 4.0;     // pF
    real time_scale    = 1.0;     // 1.0 gives 20 us at 4.0 pF
    real start_periods = 1.5;     // en to the first peak, from 0 V
    real pd_lead       = 3.0;     // ns from pd_q to fire, negative for pd_q after fire
    bit  shorted       = 1'b0;    // sensor ring never runs
    int  stall_peak    = 0;       // sensor ring stops after this peak in the delta-sigma pass, 0 never
    int  upset_peak    = 0;       // delta-sigma sensor peak that is disturbed, 0 never
    bit  upset_extra   = 1'b0;    // 1 adds a peak a quarter period after it, 0 loses it
    bit  idle_level    = 1'b1;    // ring_clk while en is low

    // ------------------------------------------------------------
    // Results of the last delta-sigma pass, read by the bench
    // ------------------------------------------------------------

    int  valleys;                 // ring_clk rising edges
    int  ones;                    // pd_q at valleys 9 to 136
    int  slip_valley;             // valley count when a slip output rose, 0 none
    bit  slipped;

    localparam real C_BASE = 1.5;
    localparam real C_LSB  = 0.16;
    localparam real C_STEP = 0.3;
    localparam real C_SAR  = 0.08;
    localparam real NEVER  = 1.0e15;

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
        slip_r   = 1'b0;
        slip_s   = 1'b0;
        ring_clk = idle_level;
    end

    // Clamps take both loads, ring_clk settles a few ns later
    always @(negedge en) begin
        pd_q     = 1'b0;
        fire     = 1'b0;
        slip_r   = 1'b0;
        slip_s   = 1'b0;
        ring_clk <= #5 idle_level;
    end

    // ------------------------------------------------------------
    // Both rings and the phase detector from the release of en
    // ------------------------------------------------------------

    // lead is the phase-frequency pair: +1 holds an unanswered
    // reference peak, -1 an unanswered sensor peak. A second
    // unanswered peak of either ring is a slip, and the pair then
    // stays where it is until en falls.
    always @(posedge en) begin : run
        real c_load, c_ref, t_sensor, t_ref;
        real now, sensor_time, reference_time, pd_time, extra_time, soonest;
        bit  sensor_at_peak, reference_at_peak, pd_value;
        bit  alive, delta_sigma, step_on, flag, bit_held, lost;
        int  sensor_peaks, reference_peaks, lead;

        c_load      = test_sel ? c_test : c_sensor;
        c_ref       = C_BASE + C_LSB * dac_code + (sar ? C_SAR : 0.0);
        delta_sigma = dsm & ~sar;
        step_on     = delta_sigma;
        t_sensor    = period_ns(c_load);
        t_ref       = period_ns(c_ref + (step_on ? C_STEP : 0.0));

        now               = 0.0;
        sensor_time       = shorted ? NEVER : start_periods * t_sensor;
        reference_time    = start_periods * t_ref;
        sensor_at_peak    = 1'b1;
        reference_at_peak = 1'b1;
        pd_time           = NEVER;
        pd_value          = 1'b0;
        extra_time        = NEVER;
        sensor_peaks      = 0;
        reference_peaks   = 0;
        lead              = 0;
        flag              = 1'b0;
        bit_held          = 1'b0;

        if (delta_sigma) begin
            valleys     = 0;
            ones        = 0;
            slip_valley = 0;
            slipped     = 1'b0;
        end

        forever begin
            soonest = pd_time;
            if (extra_time < soonest)     soonest = extra_time;
            if (sensor_time < soonest)    soonest = sensor_time;
            if (reference_time < soonest) soonest = reference_time;

            ring_wait(soonest - now, alive);
            if (!alive)
                disable run;
            now = soonest;

            // pd_q output, a flop and a multiplexer behind its clock
            if (now == pd_time) begin
                pd_q    = pd_value;
                pd_time = NEVER;
            end

            // Sensor peak, real or injected
            else if (now == extra_time || (now == sensor_time && sensor_at_peak)) begin
                lost = 1'b0;
                if (now == extra_time) begin
                    extra_time = NEVER;
                end else begin
                    sensor_peaks++;
                    ring_clk = 1'b0;
                    sensor_time    = now + t_sensor / 2.0;
                    sensor_at_peak = 1'b0;
                    if (delta_sigma && sensor_peaks == upset_peak) begin
                        lost = ~upset_extra;
                        if (upset_extra)
                            extra_time = now + t_sensor / 4.0;
                    end
                    if (sar && sensor_peaks == 3) begin
                        pd_value = flag;
                        pd_time  = now + t_sensor / 2.0 - pd_lead;
                    end
                    if (delta_sigma && stall_peak != 0 && sensor_peaks >= stall_peak)
                        sensor_time = NEVER;
                end

                if (!lost) begin
                    bit_held = (lead == 1);
                    if (lead == -1) begin
                        slip_s = 1'b1;
                        if (delta_sigma && !slipped) begin
                            slipped     = 1'b1;
                            slip_valley = valleys;
                        end
                    end else begin
                        lead--;
                    end
                    if (delta_sigma) begin
                        pd_value = bit_held;
                        pd_time  = now + 0.5;
                    end
                end
            end

            // Sensor valley
            else if (now == sensor_time) begin
                ring_clk = 1'b1;
                if (sar && sensor_peaks == 3)
                    fire = 1'b1;
                if (delta_sigma) begin
                    valleys++;
                    if (valleys > 8 && valleys <= 136)
                        ones += pd_q;
                end
                sensor_time    = now + t_sensor / 2.0;
                sensor_at_peak = 1'b1;
            end

            // Reference peak
            else if (reference_at_peak) begin
                reference_peaks++;
                if (reference_peaks == 3)
                    flag = 1'b1;
                if (lead == 1) begin
                    slip_r = 1'b1;
                    if (delta_sigma && !slipped) begin
                        slipped     = 1'b1;
                        slip_valley = valleys;
                    end
                end else begin
                    lead++;
                end
                reference_time    = now + t_ref / 2.0;
                reference_at_peak = 1'b0;
            end

            // Reference valley, where the step follows the held bit
            else begin
                if (delta_sigma) begin
                    step_on = bit_held;
                    t_ref   = period_ns(c_ref + (step_on ? C_STEP : 0.0));
                end
                reference_time    = now + t_ref / 2.0;
                reference_at_peak = 1'b1;
            end
        end
    end

endmodule
