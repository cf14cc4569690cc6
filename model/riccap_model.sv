// ----------------------------------------------------------------
// riccap_model.sv  real-number model of riccap_core
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_model (
    input  logic       en,
    input  logic       sar,
    input  logic       dsm,
    input  logic [4:0] dac_code,
    input  logic       test_sel,
    input  real        c_sensor,
    output logic       pd_q,
    output logic       slip_r,
    output logic       slip_s,
    output logic       ring_clk,
    output logic       ring_clk_r
);

    // ------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------

    // Typical-corner placeholders, overwritten by the characterisation's
    // file. Periods follow 2.0 + 4.5 * C us, the start the startup row
    // (19.4 us at the 4.0 pF code), the dead zone the edges bench at tt.
    // The sensor step is the replica's share of the step at tt, 2.8 %.
    // The jitter is the noise row's estimate (0.053 fF white, 0.127 fF
    // flicker) referred back to the period, which was taken at slow and
    // 70 C because no typical figure is at hand.
    real c_base_pf            = 1.5;
    real c_unit_pf            = 0.16;
    real c_step_pf            = 0.3;
    real c_sar_pf             = 0.08;
    real c_test_pf            = 4.0;
    real sensor_t0_ns         = 2000.0;
    real sensor_k_ns_per_pf   = 4500.0;
    real sensor_k2_ns_per_pf2 = 0.0;
    real ref_t0_ns            = 2000.0;
    real ref_k_ns_per_pf      = 4500.0;
    real ref_k2_ns_per_pf2    = 0.0;
    real ref_step_pf          = 0.3;
    real sensor_step_pf       = 0.0085;
    real sensor_start_periods = 0.97;
    real ref_start_periods    = 0.97;
    real sensor_duty          = 0.5;
    real ref_duty             = 0.5;
    real pd_delay_ns          = 0.5;
    real dead_zone_ns         = 7.5;
    real jitter_white_ppm     = 94.0;
    real jitter_flicker_ppm   = 20.0;
    int  seed                 = 1;

    // ------------------------------------------------------------
    // Bench hooks
    // ------------------------------------------------------------

    // Written by testbenches only, for disturbances no parameter covers.
    // The stall, upset and stopped reference act in one run of each
    // conversion, the pass (hook_run 0) or SAR trial 1 to 5.
    bit  shorted           = 1'b0;    // sensor ring never runs
    int  hook_run          = 0;       // run the hooks below act in
    int  stall_peak        = 0;       // sensor ring stops after this peak, 0 never
    int  upset_peak        = 0;       // sensor peak that is disturbed, 0 never
    int  upset_extra       = 1;       // extra peaks after it, 0 loses it
    bit  reference_stopped = 1'b0;    // reference ring never runs
    bit  idle_level        = 1'b1;    // ring_clk and ring_clk_r while en is low

    localparam real NEVER = 1.0e15;

    // ------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------

    // A case on string values does not compare strings in Icarus 13
    task automatic set_parameter(input string name, input real value, input string where);
        if      (name == "c_base_pf")            c_base_pf            = value;
        else if (name == "c_unit_pf")            c_unit_pf            = value;
        else if (name == "c_step_pf")            c_step_pf            = value;
        else if (name == "c_sar_pf")             c_sar_pf             = value;
        else if (name == "c_test_pf")            c_test_pf            = value;
        else if (name == "sensor_t0_ns")         sensor_t0_ns         = value;
        else if (name == "sensor_k_ns_per_pf")   sensor_k_ns_per_pf   = value;
        else if (name == "sensor_k2_ns_per_pf2") sensor_k2_ns_per_pf2 = value;
        else if (name == "ref_t0_ns")            ref_t0_ns            = value;
        else if (name == "ref_k_ns_per_pf")      ref_k_ns_per_pf      = value;
        else if (name == "ref_k2_ns_per_pf2")    ref_k2_ns_per_pf2    = value;
        else if (name == "ref_step_pf")          ref_step_pf          = value;
        else if (name == "sensor_step_pf")       sensor_step_pf       = value;
        else if (name == "sensor_start_periods") sensor_start_periods = value;
        else if (name == "ref_start_periods")    ref_start_periods    = value;
        else if (name == "sensor_duty")          sensor_duty          = value;
        else if (name == "ref_duty")             ref_duty             = value;
        else if (name == "pd_delay_ns")          pd_delay_ns          = value;
        else if (name == "dead_zone_ns")         dead_zone_ns         = value;
        else if (name == "jitter_white_ppm")     jitter_white_ppm     = value;
        else if (name == "jitter_flicker_ppm")   jitter_flicker_ppm   = value;
        else if (name == "seed") begin
            if (value != $floor(value) || value < -2147483648.0 || value > 2147483647.0)
                $fatal(1, "%s: seed %g is not an integer", where, value);
            seed = $rtoi(value);
        end
        else
            $fatal(1, "%s: unknown parameter %s", where, name);
    endtask

    task automatic read_parameters(input string file);
        string line, name, rest;
        real   value;
        int    handle, number, fields;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "riccap_model: cannot open parameter file %s", file);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" || line[i] == "\n" || line[i] == 8'd13) begin
                    line = line.substr(0, i - 1);
                    break;
                end
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields == 2)
                set_parameter(name, value, $sformatf("%s:%0d", file, number));
            else if (fields > 0)
                $fatal(1, "%s:%0d: expected a name and a number, found %s", file, number, line);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------
    // Random draws
    // ------------------------------------------------------------

    int  state;
    real flicker_sensor, flicker_reference;       // unit normals, held between draws

    function automatic real normal();
        return $dist_normal(state, 0, 1000000) / 1.0e6;
    endfunction

    function automatic bit coin();
        return $dist_uniform(state, 0, 1) != 0;
    endfunction

    // The flicker part stays correlated over the 136 periods of a pass,
    // so it is drawn when a pass starts and held until the next one.
    task automatic draw_flicker();
        flicker_sensor    = normal();
        flicker_reference = normal();
    endtask

    initial begin : parameters
        string file;
        if ($value$plusargs("riccap_params=%s", file))
            read_parameters(file);
        state = seed;
        draw_flicker();
    end

    // ------------------------------------------------------------
    // Ring periods
    // ------------------------------------------------------------

    // T = t0 + k * C + k2 * C^2, with a white part drawn for every period.
    // Each step is a capacitance on its ring's node, so its period
    // increment follows the ring's slope at the load it is added to.
    function automatic real sensor_period(input bit step_on);
        real load = (test_sel ? c_test_pf : c_sensor) + (step_on ? sensor_step_pf : 0.0);
        real error = jitter_white_ppm * normal() + jitter_flicker_ppm * flicker_sensor;
        return (sensor_t0_ns + (sensor_k_ns_per_pf + sensor_k2_ns_per_pf2 * load) * load) *
               (1.0 + 1.0e-6 * error);
    endfunction

    function automatic real reference_period(input bit step_on);
        real load = c_base_pf + c_unit_pf * dac_code + (sar ? c_sar_pf : 0.0) +
                    (step_on ? ref_step_pf : 0.0);
        real error = jitter_white_ppm * normal() + jitter_flicker_ppm * flicker_reference;
        return (ref_t0_ns + (ref_k_ns_per_pf + ref_k2_ns_per_pf2 * load) * load) *
               (1.0 + 1.0e-6 * error);
    endfunction

    // A lead within the dead zone leaves the decision to chance
    function automatic bit decide(input bit reference_leads, input real lead_ns);
        return lead_ns < dead_zone_ns ? coin() : reference_leads;
    endfunction

    task automatic ring_wait(input real delay, output bit alive);
        fork
            begin #(delay); end
            begin @(negedge en); end
        join_any
        disable fork;
        alive = en;
    endtask

    // A trial's own bit is the lowest set bit of its code
    function automatic int run_number();
        if (!sar)
            return 0;
        for (int b = 0; b < 5; b++)
            if (dac_code[b])
                return 5 - b;
        return 0;
    endfunction

    // ------------------------------------------------------------
    // Clamps
    // ------------------------------------------------------------

    initial begin
        pd_q       = 1'b0;
        slip_r     = 1'b0;
        slip_s     = 1'b0;
        ring_clk   = idle_level;
        ring_clk_r = idle_level;
    end

    // Clamps take both loads, the valley outputs settle a few ns later
    always @(negedge en) begin
        pd_q       = 1'b0;
        slip_r     = 1'b0;
        slip_s     = 1'b0;
        ring_clk   <= #5 idle_level;
        ring_clk_r <= #5 idle_level;
    end

    // ------------------------------------------------------------
    // Both rings and the phase detector from the release of en
    // ------------------------------------------------------------

    // Each ring draws its period at a valley edge, and its load is read
    // there. A period runs from the valley to the peak edge, then for
    // duty * T to the next valley. From the clamped state the first
    // peak comes start_periods * T after en.
    //
    // lead is the phase-frequency pair: +1 holds an unanswered
    // reference peak, -1 an unanswered sensor peak. A second unanswered
    // peak of either ring sets its slip flag and leaves the pair as it
    // was. pd_q takes the pair's state just after every sensor peak, in
    // SAR trials as in the pass, and the logic counts the valleys.
    always @(posedge en) begin : run
        real t_sensor, t_reference, now, soonest;
        real sensor_time, reference_time, pd_time, reference_peak_time, reference_lead;
        real extras[$];
        bit  sensor_at_peak, reference_at_peak, pd_value, extra_peak;
        bit  alive, delta_sigma, hooked, step_on, step_s_on, bit_held, lost;
        int  sensor_peaks, lead;

        delta_sigma = dsm & ~sar;
        hooked      = run_number() == hook_run;
        step_on     = delta_sigma;
        step_s_on   = delta_sigma;
        if (delta_sigma)
            draw_flicker();
        t_sensor    = sensor_period(step_s_on);
        t_reference = reference_period(step_on);

        now                 = 0.0;
        sensor_time         = shorted ? NEVER : sensor_start_periods * t_sensor;
        reference_time      = reference_stopped && hooked ? NEVER : ref_start_periods * t_reference;
        sensor_at_peak      = 1'b1;
        reference_at_peak   = 1'b1;
        pd_time             = NEVER;
        pd_value            = 1'b0;
        reference_peak_time = -NEVER;
        sensor_peaks        = 0;
        lead                = 0;
        bit_held            = 1'b0;
        extras.delete();

        forever begin
            soonest = pd_time;
            if (extras.size() != 0 && extras[0] < soonest) soonest = extras[0];
            if (sensor_time < soonest)                     soonest = sensor_time;
            if (reference_time < soonest)                  soonest = reference_time;

            ring_wait(soonest - now, alive);
            if (!alive)
                disable run;
            now        = soonest;
            extra_peak = extras.size() != 0 && now == extras[0];

            // pd_q output, a flop behind the sensor peak
            if (now == pd_time) begin
                pd_q    = pd_value;
                pd_time = NEVER;
            end

            // Sensor peak, real or injected
            else if (extra_peak || (now == sensor_time && sensor_at_peak)) begin
                lost = 1'b0;
                if (extra_peak) begin
                    void'(extras.pop_front());
                end else begin
                    sensor_peaks++;
                    ring_clk       = 1'b0;
                    sensor_time    = now + sensor_duty * t_sensor;
                    sensor_at_peak = 1'b0;

                    // Injected peaks reach the pair only, a quarter
                    // period after the real one and then an eighth apart
                    if (hooked && sensor_peaks == upset_peak) begin
                        lost = upset_extra == 0;
                        for (int i = 0; i < upset_extra; i++)
                            extras.push_back(now + (0.25 + 0.125 * i) * t_sensor);
                    end

                    if (hooked && stall_peak != 0 && sensor_peaks >= stall_peak)
                        sensor_time = NEVER;
                end

                // Decision held for a period, slip on a second sensor peak
                if (!lost) begin
                    reference_lead = lead == 1 ? now - reference_peak_time :
                                     reference_at_peak ? reference_time - now : NEVER;
                    bit_held = decide(lead == 1, reference_lead);
                    if (lead == -1)
                        slip_s = 1'b1;
                    else
                        lead--;
                    pd_value = bit_held;
                    pd_time  = now + pd_delay_ns;
                end
            end

            // Sensor valley, which is ring_clk's rising edge and where
            // the replica's step follows the held decision
            else if (now == sensor_time) begin
                ring_clk = 1'b1;
                if (delta_sigma)
                    step_s_on = bit_held;
                t_sensor       = sensor_period(step_s_on);
                sensor_time    = now + (1.0 - sensor_duty) * t_sensor;
                sensor_at_peak = 1'b1;
            end

            // Reference peak
            else if (reference_at_peak) begin
                ring_clk_r          = 1'b0;
                reference_peak_time = now;
                if (lead == 1)
                    slip_r = 1'b1;
                else
                    lead++;
                reference_time    = now + ref_duty * t_reference;
                reference_at_peak = 1'b0;
            end

            // Reference valley, ring_clk_r's rising edge, where the step
            // follows the held decision
            else begin
                ring_clk_r = 1'b1;
                if (delta_sigma)
                    step_on = bit_held;
                t_reference       = reference_period(step_on);
                reference_time    = now + (1.0 - ref_duty) * t_reference;
                reference_at_peak = 1'b1;
            end
        end
    end

endmodule
