// ----------------------------------------------------------------
// riccap_ctrl.sv  SAR and delta-sigma conversion control
// ----------------------------------------------------------------

`timescale 1ns / 1ps

module riccap_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test,
    output logic       busy,
    output logic       ready,
    output logic [4:0] code,
    output logic [7:0] count,
    output logic       range,
    output logic       fault,
    output logic       bitstream,
    output logic       bit_clk,
    input  logic       pd_q,
    input  logic       slip_r,
    input  logic       slip_s,
    input  logic       ring_clk,
    input  logic       ring_clk_r,
    output logic       en,
    output logic       sar,
    output logic       dsm,
    output logic [4:0] dac_code,
    output logic       test_sel
);

    // ------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------

    // Time-outs in clk periods after en rises. A SAR step accepts its
    // third sensor valley up to 8 periods (244 us) after en, against
    // 220 us for the slowest in-span ring (55 us, first peak 1.5 periods
    // after en), so a step lasts at most 10 periods. The slowest pass
    // needs about 250 periods, and the longest conversion (320 periods
    // from start, 9.77 ms) fits the frame.
    localparam int SAR_LIMIT = 9;
    localparam int DSM_LIMIT = 266;

    // A time-out is a fault only after 4 clk periods (122 us) without a
    // sensor valley, which is longer than two of the slowest in-span
    // periods (110 us). With fewer it is a slow sensor.
    localparam int QUIET_LIMIT = 4;

    localparam int SKIPPED   = 8;
    localparam int DECISIONS = 128;
    localparam int EDGES     = SKIPPED + DECISIONS;
    localparam int THIRD     = 3;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        SAR_LOAD = 3'd1,
        SAR_WAIT = 3'd2,
        DSM_LOAD = 3'd3,
        DSM_RUN  = 3'd4
    } state_t;

    state_t     state;
    logic [2:0] sar_bit;
    logic [8:0] timer;
    logic [2:0] quiet;

    logic [7:0] edges;
    logic [7:0] ones;
    logic       ring_done;
    logic       ring_range;
    logic       ring_fault;
    logic       trial_pd, trial_slip_r, trial_slip_s;
    logic       reference_seen;
    logic [2:0] valley_gray;

    // ------------------------------------------------------------
    // Synchronizers, clk domain
    // ------------------------------------------------------------

    logic       start_meta, start_sync, start_last;
    logic       test_meta, test_sync;
    logic       done_meta, done_sync;
    logic       reference_meta, reference_sync;
    logic [2:0] gray_meta, gray_sync, gray_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta     <= 1'b0;
            start_sync     <= 1'b0;
            start_last     <= 1'b0;
            test_meta      <= 1'b0;
            test_sync      <= 1'b0;
            done_meta      <= 1'b0;
            reference_meta <= 1'b0;
            gray_meta      <= 3'd0;
            gray_last      <= 3'd0;
        end else begin
            start_meta     <= start;
            start_sync     <= start_meta;
            start_last     <= start_sync;
            test_meta      <= test;
            test_sync      <= test_meta;
            done_meta      <= ring_done;
            reference_meta <= reference_seen;
            gray_meta      <= valley_gray;
            gray_last      <= gray_sync;
        end
    end

    // The second stages run on the falling edge, which takes one clk
    // period off every SAR step. A flag left from the last trial has
    // left them before the first edge of the next one.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done_sync      <= 1'b0;
            reference_sync <= 1'b0;
            gray_sync      <= 3'd0;
        end else begin
            done_sync      <= done_meta;
            reference_sync <= reference_meta;
            gray_sync      <= gray_meta;
        end
    end

    wire start_rise  = start_sync & ~start_last;
    wire valley_seen = gray_sync != gray_last;

    // A trial or pass ends only once the reference has made a valley as
    // well. An open sensor can finish a trial before a slow reference's
    // first valley, and that must not read as a stopped reference. A
    // reference that never makes one ends the run at its time-out.
    wire run_ended = done_sync & reference_sync;

    // A time-out with a running reference and recent sensor valleys is
    // a sensor too slow for the frame, which reads as the span's top.
    wire slow_sensor = reference_sync && (quiet < 3'(QUIET_LIMIT));

    // ------------------------------------------------------------
    // Conversion state machine
    // ------------------------------------------------------------

    // The ring_clk domain's trial flags and counts are read only once
    // done_sync is high, and they have not moved since before done_meta
    // took ring_done.
    wire        keep       = trial_slip_r | (~trial_slip_s & trial_pd);
    wire        both_slips = trial_slip_r & trial_slip_s;
    wire  [4:0] kept_code  = keep ? dac_code : code;
    wire        count_end  = (ones == 8'd0) || (ones == 8'(DECISIONS));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            sar_bit  <= 3'd0;
            timer    <= 9'd0;
            quiet    <= 3'd0;
            busy     <= 1'b0;
            ready    <= 1'b0;
            code     <= 5'd0;
            count    <= 8'd0;
            range    <= 1'b0;
            fault    <= 1'b0;
            en       <= 1'b0;
            sar      <= 1'b0;
            dsm      <= 1'b0;
            dac_code <= 5'd0;
            test_sel <= 1'b0;
        end else begin
            if (valley_seen)
                quiet <= 3'd0;
            else if (quiet != 3'd7)
                quiet <= quiet + 3'd1;

            case (state)

                IDLE: begin
                    if (start_rise) begin
                        state    <= SAR_LOAD;
                        sar_bit  <= 3'd4;
                        busy     <= 1'b1;
                        ready    <= 1'b0;
                        code     <= 5'd0;
                        count    <= 8'd0;
                        range    <= 1'b0;
                        fault    <= 1'b0;
                        sar      <= 1'b1;
                        dac_code <= 5'b10000;
                        test_sel <= test_sync;
                    end
                end

                SAR_LOAD: begin
                    state <= SAR_WAIT;
                    timer <= 9'd0;
                    quiet <= 3'd0;
                    en    <= 1'b1;
                end

                SAR_WAIT: begin
                    if (run_ended && both_slips) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        ready <= 1'b1;
                        fault <= 1'b1;
                        en    <= 1'b0;
                        sar   <= 1'b0;
                    end else if (run_ended) begin
                        en   <= 1'b0;
                        code <= kept_code;
                        if (sar_bit == 3'd0) begin
                            state    <= DSM_LOAD;
                            sar      <= 1'b0;
                            dsm      <= 1'b1;
                            dac_code <= kept_code;
                        end else begin
                            state    <= SAR_LOAD;
                            sar_bit  <= sar_bit - 3'd1;
                            dac_code <= kept_code | (5'd1 << (sar_bit - 3'd1));
                        end
                    end else if (timer == 9'(SAR_LIMIT - 1)) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        ready <= 1'b1;
                        en    <= 1'b0;
                        sar   <= 1'b0;
                        if (slow_sensor) begin
                            code  <= 5'd31;
                            count <= 8'(DECISIONS);
                            range <= 1'b1;
                        end else begin
                            fault <= 1'b1;
                        end
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                DSM_LOAD: begin
                    state <= DSM_RUN;
                    timer <= 9'd0;
                    quiet <= 3'd0;
                    en    <= 1'b1;
                end

                // A slip after decisions of both signs leaves no count
                DSM_RUN: begin
                    if (run_ended) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        ready <= 1'b1;
                        en    <= 1'b0;
                        dsm   <= 1'b0;
                        if (ring_fault) begin
                            fault <= 1'b1;
                        end else begin
                            count <= ones;
                            range <= ring_range | count_end;
                        end
                    end else if (timer == 9'(DSM_LIMIT - 1)) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        ready <= 1'b1;
                        en    <= 1'b0;
                        dsm   <= 1'b0;
                        if (slow_sensor) begin
                            code  <= 5'd31;
                            count <= 8'(DECISIONS);
                            range <= 1'b1;
                        end else begin
                            fault <= 1'b1;
                        end
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                default: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                    en    <= 1'b0;
                    sar   <= 1'b0;
                    dsm   <= 1'b0;
                end

            endcase
        end
    end

    // ------------------------------------------------------------
    // Ring domain reset
    // ------------------------------------------------------------

    // The ring domains are reset from the clk edge that drops en, after
    // that edge has taken their results, and released by ring_arm on
    // the falling edge of the load period. By then the rings have been
    // stopped and clamped for half a clk period and ring_clk and
    // ring_clk_r are static, so the release cannot meet a ring edge.
    // en and ring_arm change on opposite edges, so the OR cannot glitch.
    logic ring_arm;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ring_arm <= 1'b0;
        else        ring_arm <= (state == SAR_LOAD) || (state == DSM_LOAD);
    end

    wire ring_rst_n = rst_n & (en | ring_arm);

    // ------------------------------------------------------------
    // Reference valleys, ring_clk_r domain
    // ------------------------------------------------------------

    always_ff @(posedge ring_clk_r or negedge ring_rst_n) begin
        if (!ring_rst_n) reference_seen <= 1'b0;
        else             reference_seen <= 1'b1;
    end

    // ------------------------------------------------------------
    // Sensor valleys, ring_clk domain
    // ------------------------------------------------------------

    // Gray count of valleys for the clk domain's time-outs. Three bits
    // do not alias below 8 valleys a clk period (3.8 us rings).
    function automatic logic [2:0] gray_next(input logic [2:0] gray);
        logic [2:0] binary;
        binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]} + 3'd1;
        return binary ^ (binary >> 1);
    endfunction

    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) valley_gray <= 3'd0;
        else             valley_gray <= gray_next(valley_gray);
    end

    // Third valley of a SAR trial
    // pd_q and slip_s change only just after a sensor peak, so they are
    // steady at the valley. slip_r can rise at any phase, but a slip_r
    // close to the third valley came from two reference peaks within one
    // sensor period, so the pair also held an unanswered reference peak
    // at the third sensor peak and pd_q is 1. Either value of slip_r then
    // keeps the bit. The taken flags settle for at least half a clk
    // period before the clk domain reads them.
    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            trial_pd     <= 1'b0;
            trial_slip_r <= 1'b0;
            trial_slip_s <= 1'b0;
        end else if (!dsm && edges == 8'(THIRD - 1)) begin
            trial_pd     <= pd_q;
            trial_slip_r <= slip_r;
            trial_slip_s <= slip_s;
        end
    end

    // Delta-sigma slip synchronizers. slip_r comes on a reference peak,
    // at any phase of ring_clk.
    logic slip_r_meta, slip_r_sync;
    logic slip_s_meta, slip_s_sync;
    logic all_ones, all_zeros;

    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            slip_r_meta <= 1'b0;
            slip_r_sync <= 1'b0;
            slip_s_meta <= 1'b0;
            slip_s_sync <= 1'b0;
        end else begin
            slip_r_meta <= slip_r;
            slip_r_sync <= slip_r_meta;
            slip_s_meta <= slip_s;
            slip_s_sync <= slip_s_meta;
        end
    end

    wire slip_any   = slip_r_sync | slip_s_sync;
    wire slip_above = slip_r_sync & ~slip_s_sync & all_ones;
    wire slip_below = slip_s_sync & ~slip_r_sync & all_zeros;

    // Run lengths
    // A lost or extra ring edge moves the phase by a whole period, and
    // the loop often pulls it back with no slip, through a run of one
    // sign 6 to 24 times longer than its own runs. A run longer than
    // twice the longest earlier run of its sign plus two is therefore
    // a fault. Only runs that begin at a sign change are compared,
    // because the first run depends on the start phase.
    logic       last_bit, settled;
    logic [7:0] run_length, longest_zeros, longest_ones;

    wire [7:0] longest   = pd_q ? longest_ones : longest_zeros;
    wire       same_sign = (edges != 8'd0) && (pd_q == last_bit);
    wire       run_break = same_sign && (longest != 8'd0) &&
                           ({1'b0, run_length} >= {longest, 1'b0} + 9'd2);

    // Valley and decision counters. A slip is an out-of-span sensor only
    // if every decision before it pointed the same way, since the step
    // starts connected. After decisions of both signs it can only be a
    // lost or extra ring edge, which a whole-period detector would
    // otherwise carry on as a count tens off.
    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            edges         <= 8'd0;
            ones          <= 8'd0;
            all_ones      <= 1'b1;
            all_zeros     <= 1'b1;
            last_bit      <= 1'b0;
            settled       <= 1'b0;
            run_length    <= 8'd0;
            longest_zeros <= 8'd0;
            longest_ones  <= 8'd0;
            ring_done     <= 1'b0;
            ring_range    <= 1'b0;
            ring_fault    <= 1'b0;
        end else if (!ring_done && !dsm) begin
            edges <= edges + 8'd1;
            if (edges == 8'(THIRD - 1))
                ring_done <= 1'b1;
        end else if (!ring_done) begin
            if (slip_any) begin
                ones       <= slip_r_sync ? 8'(DECISIONS) : 8'd0;
                ring_done  <= 1'b1;
                ring_range <= slip_above | slip_below;
                ring_fault <= ~(slip_above | slip_below);
            end else if (run_break) begin
                ring_done  <= 1'b1;
                ring_fault <= 1'b1;
            end else begin
                edges     <= edges + 8'd1;
                all_ones  <= all_ones & pd_q;
                all_zeros <= all_zeros & ~pd_q;
                if (edges >= 8'(SKIPPED))
                    ones <= ones + {7'd0, pd_q};
                if (edges == 8'(EDGES - 1))
                    ring_done <= 1'b1;

                if (same_sign) begin
                    run_length <= run_length + 8'd1;
                end else begin
                    run_length <= 8'd1;
                    last_bit   <= pd_q;
                    settled    <= (edges != 8'd0);
                    if (settled && last_bit && run_length > longest_ones)
                        longest_ones <= run_length;
                    if (settled && !last_bit && run_length > longest_zeros)
                        longest_zeros <= run_length;
                end
            end
        end
    end

    // Strobes
    // bit_gate opens after the last uncounted decision and closes after
    // the last counted one, on falling ring_clk edges only, so bit_clk
    // carries the counted decisions and never a runt pulse. The reset
    // term holds both outputs low even before the first reset edge
    // reaches the flop.
    logic bit_gate;

    always_ff @(negedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) bit_gate <= 1'b0;
        else             bit_gate <= dsm & (edges >= 8'(SKIPPED)) & ~ring_done;
    end

    wire bit_enable = bit_gate & ring_rst_n;

    assign bit_clk   = ring_clk & bit_enable;
    assign bitstream = pd_q & bit_enable;

endmodule
