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
    input  logic       fire,
    input  logic       slip_r,
    input  logic       slip_s,
    input  logic       ring_clk,
    output logic       en,
    output logic       sar,
    output logic       dsm,
    output logic [4:0] dac_code,
    output logic       test_sel
);

    // ------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------

    // Time-outs in clk periods after en rises. The slowest SAR step
    // (55 us ring, first peak 1.5 periods after en, fire at the valley
    // after the third peak) fires 220 us after en and is acted on
    // within 9 periods. The slowest delta-sigma pass needs 250, and
    // the longest conversion (320 periods, 9.77 ms) fits the frame.
    localparam int SAR_LIMIT = 9;
    localparam int DSM_LIMIT = 266;

    localparam int SKIPPED   = 8;
    localparam int DECISIONS = 128;
    localparam int EDGES     = SKIPPED + DECISIONS;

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

    logic [7:0] edges;
    logic [7:0] ones;
    logic       ring_done;
    logic       ring_range;
    logic       ring_fault;

    // ------------------------------------------------------------
    // Synchronizers, clk domain
    // ------------------------------------------------------------

    logic start_meta, start_sync, start_last;
    logic test_meta, test_sync;
    logic done_meta, done_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            done_meta  <= 1'b0;
            done_sync  <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            test_meta  <= test;
            test_sync  <= test_meta;
            done_meta  <= ring_done;
            done_sync  <= done_meta;
        end
    end

    wire start_rise = start_sync & ~start_last;

    // fire takes its second stage on the falling edge, so a SAR step
    // sees fire within 2 periods of its rise. pd_q is taken on that
    // same falling edge, half a period after a rising edge first saw
    // fire. It has been stable since before fire rose, so no edge can
    // pair a fresh fire with a stale decision, whatever the order of
    // the two at the core's output.
    logic fire_meta, fire_sync, fire_last;
    logic decision;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_meta <= 1'b0;
            fire_last <= 1'b0;
        end else begin
            fire_meta <= fire & en;     // no decision while the rings are held
            fire_last <= fire_sync;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_sync <= 1'b0;
            decision  <= 1'b0;
        end else begin
            fire_sync <= fire_meta;
            if (fire_meta)
                decision <= pd_q;
        end
    end

    // A fire stuck high from the last step is never taken as a decision
    wire fire_rise = fire_sync & ~fire_last;

    // ------------------------------------------------------------
    // Conversion state machine
    // ------------------------------------------------------------

    wire  [4:0] kept_code  = decision ? dac_code : code;
    wire        count_end  = (ones == 8'd0) || (ones == 8'(DECISIONS));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            sar_bit  <= 3'd0;
            timer    <= 9'd0;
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
                    en    <= 1'b1;
                end

                SAR_WAIT: begin
                    if (fire_rise) begin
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
                        fault <= 1'b1;
                        en    <= 1'b0;
                        sar   <= 1'b0;
                    end else begin
                        timer <= timer + 9'd1;
                    end
                end

                DSM_LOAD: begin
                    state <= DSM_RUN;
                    timer <= 9'd0;
                    en    <= 1'b1;
                end

                // A slip after decisions of both signs leaves no count
                DSM_RUN: begin
                    if (done_sync) begin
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
                        fault <= 1'b1;
                        en    <= 1'b0;
                        dsm   <= 1'b0;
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

    // ring_arm follows dsm on the falling clk edge, half a period after
    // en fell at the start of DSM_LOAD. By then the rings are stopped
    // and clamped and ring_clk is static, so the asynchronous release
    // below cannot meet a ring_clk edge. Assertion follows dsm at once.
    // dsm and ring_arm change on opposite edges, so the AND cannot glitch.
    logic ring_arm;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) ring_arm <= 1'b0;
        else        ring_arm <= dsm;
    end

    wire ring_rst_n = rst_n & dsm & ring_arm;

    // ------------------------------------------------------------
    // Delta-sigma counters, ring_clk domain
    // ------------------------------------------------------------

    logic slip_r_meta, slip_r_sync;
    logic slip_s_meta, slip_s_sync;
    logic all_ones, all_zeros;

    // Slip synchronizers. slip_r comes on a reference peak, at any
    // phase of ring_clk.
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

    // Decision counters. A slip is an out-of-span sensor only if every
    // decision before it pointed the same way, since the step starts
    // connected. After decisions of both signs it can only be a lost or
    // extra ring edge, which a whole-period detector would otherwise
    // carry on as a count tens off.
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
        else             bit_gate <= (edges >= 8'(SKIPPED)) & ~ring_done;
    end

    wire bit_enable = bit_gate & ring_rst_n;

    assign bit_clk   = ring_clk & bit_enable;
    assign bitstream = pd_q & bit_enable;

endmodule
