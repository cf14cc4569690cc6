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
    input  logic       slip,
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

    // Time-outs in clk periods after en rises. A SAR step with its
    // one period of en low stays within 8 periods, and the longest
    // conversion (316 periods, 9.64 ms) within the 10 ms frame.
    localparam int SAR_LIMIT = 7;
    localparam int DSM_LIMIT = 272;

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

    // fire and pd_q take their second stage on the falling edge. Each
    // stage still has half a period (15 us) to resolve, and the SAR
    // step sees fire within 2 periods of its rise instead of 3, which
    // keeps the third peak of the slowest ring inside SAR_LIMIT. pd_q
    // must settle before fire rises, because both are sampled together.
    logic fire_meta, fire_sync, fire_last;
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_meta <= 1'b0;
            fire_last <= 1'b0;
            pd_meta   <= 1'b0;
        end else begin
            fire_meta <= fire & en;     // no decision while the rings are held
            fire_last <= fire_sync;
            pd_meta   <= pd_q;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fire_sync <= 1'b0;
            pd_sync   <= 1'b0;
        end else begin
            fire_sync <= fire_meta;
            pd_sync   <= pd_meta;
        end
    end

    // A fire stuck high from the last step is never taken as a decision
    wire fire_rise = fire_sync & ~fire_last;

    // ------------------------------------------------------------
    // Conversion state machine
    // ------------------------------------------------------------

    wire  [4:0] kept_code = pd_sync ? dac_code : code;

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

                DSM_RUN: begin
                    if (done_sync) begin
                        state <= IDLE;
                        busy  <= 1'b0;
                        ready <= 1'b1;
                        count <= ones;
                        range <= ring_range;
                        en    <= 1'b0;
                        dsm   <= 1'b0;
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

    logic slip_meta, slip_sync;

    // Clip toward the end the loop was heading for
    wire  [7:0] counted   = edges - 8'(SKIPPED);
    wire        clip_high = (edges <= 8'(SKIPPED)) ? code[4]
                                                   : ({ones, 1'b0} > {1'b0, counted});

    // Slip synchronizer
    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            slip_meta <= 1'b0;
            slip_sync <= 1'b0;
        end else begin
            slip_meta <= slip;
            slip_sync <= slip_meta;
        end
    end

    // Decision counters
    always_ff @(posedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            edges      <= 8'd0;
            ones       <= 8'd0;
            ring_done  <= 1'b0;
            ring_range <= 1'b0;
        end else if (!ring_done) begin
            if (slip_sync) begin
                ones       <= clip_high ? 8'(DECISIONS) : 8'd0;
                ring_done  <= 1'b1;
                ring_range <= 1'b1;
            end else begin
                edges <= edges + 8'd1;
                if (edges >= 8'(SKIPPED))
                    ones <= ones + {7'd0, pd_q};
                if (edges == 8'(EDGES - 1))
                    ring_done <= 1'b1;
            end
        end
    end

    // bit_gate opens and closes on falling ring_clk edges only, so
    // bit_clk never carries a runt pulse. The reset term holds both
    // outputs low even before the first reset edge reaches the flop.
    logic bit_gate;

    always_ff @(negedge ring_clk or negedge ring_rst_n) begin
        if (!ring_rst_n) bit_gate <= 1'b0;
        else             bit_gate <= ~ring_done;
    end

    wire bit_enable = bit_gate & ring_rst_n;

    assign bit_clk   = ring_clk & bit_enable;
    assign bitstream = pd_q & bit_enable;

endmodule
