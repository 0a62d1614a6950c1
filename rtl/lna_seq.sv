// ============================================================================
// lna_seq.sv   Gain-screen sequencer of the LNA test mode
// ============================================================================

`timescale 1ns / 1ps

// Each tap is decided by a majority of SAMPLES comparator samples taken
// SPACING cycles apart. At 50 MHz that is 0.3 us, twice the 0.15 us time
// constant of the comparator input filters, so the filtered white noise is
// about 14 % correlated from one sample to the next (exp(-2)).
module lna_seq #(
    parameter int SETTLE_CYCLES = 2,   // comparator settling after START
    parameter int SAMPLES       = 3,   // odd
    parameter int SPACING       = 15,
    parameter int BREAK_CYCLES  = 2
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    input  logic START,
    input  logic ABOVE_LO,
    input  logic BELOW_HI,
    output logic DET_EN,
    output logic SEL_IN,
    output logic SEL_OUT,
    output logic DONE,
    output logic PASS
);

    // ---- Reset ----------------------------------------------------------------
    // TEST low clears the sequencer as RST_N does, without a clock, so a stopped
    // clock can never leave an old PASS or a selected tap behind. Release is
    // synchronised to CLK.
    logic clear_n;
    logic [1:0] reset_sync;
    logic rst_n;

    assign clear_n = RST_N & TEST;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // ---- Input synchronisers ----------------------------------------------------
    logic [2:0] start_sync;
    logic [1:0] above_sync;
    logic [1:0] below_sync;
    logic start_edge;
    logic in_window;

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= 3'b000;
            above_sync <= 2'b00;
            below_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[1:0], START};
            above_sync <= {above_sync[0], ABOVE_LO};
            below_sync <= {below_sync[0], BELOW_HI};
        end
    end

    assign start_edge = start_sync[1] & ~start_sync[2];
    assign in_window  = above_sync[1] & below_sync[1];

    // ---- Sequence ---------------------------------------------------------------
    typedef enum logic [2:0] {
        IDLE       = 3'd0,   // input tap made, tester reads VDET_in
        SETTLE_IN  = 3'd1,
        SAMPLE_IN  = 3'd2,
        HOLD_IN    = 3'd3,   // tester sets the output window
        BREAK      = 3'd4,   // both taps open, detector powered
        HOLD_OUT   = 3'd5,   // tester waits for its meter to settle
        SETTLE_OUT = 3'd6,
        SAMPLE_OUT = 3'd7
    } state_t;

    localparam int COUNT_BITS = $clog2(SPACING + 1);
    localparam int VOTE_BITS  = $clog2(SAMPLES + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [VOTE_BITS-1:0]  taken;
    logic [VOTE_BITS-1:0]  votes;
    logic [VOTE_BITS-1:0]  vote_total;
    logic sample_now;
    logic last_sample;
    logic majority;
    logic in_ok;
    logic done_q;
    logic pass_q;

    // ---- Majority vote ----------------------------------------------------------
    assign sample_now  = count == '0;
    assign last_sample = sample_now && taken == VOTE_BITS'(SAMPLES - 1);
    assign vote_total  = votes + VOTE_BITS'(in_window);
    assign majority    = vote_total > VOTE_BITS'(SAMPLES / 2);

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            taken  <= '0;
            votes  <= '0;
            in_ok  <= 1'b0;
            done_q <= 1'b0;
            pass_q <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= '0;
                    if (start_edge && !done_q) state <= SETTLE_IN;
                end

                SETTLE_IN: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        taken <= '0;
                        votes <= '0;
                        state <= SAMPLE_IN;
                    end
                end

                SAMPLE_IN: begin
                    count <= count == COUNT_BITS'(SPACING - 1) ? '0 : count + 1'b1;
                    if (sample_now) begin
                        taken <= taken + 1'b1;
                        votes <= vote_total;
                    end
                    if (last_sample) begin
                        count <= '0;
                        in_ok <= majority;
                        state <= HOLD_IN;
                    end
                end

                HOLD_IN: begin
                    if (start_edge) state <= BREAK;
                end

                BREAK: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(BREAK_CYCLES - 1)) begin
                        count <= '0;
                        state <= HOLD_OUT;
                    end
                end

                HOLD_OUT: begin
                    if (start_edge) state <= SETTLE_OUT;
                end

                SETTLE_OUT: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        taken <= '0;
                        votes <= '0;
                        state <= SAMPLE_OUT;
                    end
                end

                SAMPLE_OUT: begin
                    count <= count == COUNT_BITS'(SPACING - 1) ? '0 : count + 1'b1;
                    if (sample_now) begin
                        taken <= taken + 1'b1;
                        votes <= vote_total;
                    end
                    if (last_sample) begin
                        count  <= '0;
                        done_q <= 1'b1;
                        pass_q <= in_ok & majority;
                        state  <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ---- Outputs ----------------------------------------------------------------
    // Tap selects are gated by TEST after the flops, so normal mode needs no clock.
    // The detector follows TEST alone and stays powered through RST_N, so VDET
    // stays settled when a screen is restarted. After DONE the output tap stays
    // parked for the tester.
    logic sel_in_q;
    logic sel_out_q;

    always_comb begin
        sel_in_q  = 1'b0;
        sel_out_q = 1'b0;
        case (state)
            IDLE:                          sel_in_q  = ~done_q;
            SETTLE_IN, SAMPLE_IN, HOLD_IN: sel_in_q  = 1'b1;
            HOLD_OUT, SETTLE_OUT,
            SAMPLE_OUT:                    sel_out_q = 1'b1;
            default:                       ;
        endcase
        if (state == IDLE && done_q) sel_out_q = 1'b1;
    end

    assign DET_EN  = TEST;
    assign SEL_IN  = TEST & rst_n & sel_in_q;
    assign SEL_OUT = TEST & rst_n & sel_out_q;
    assign DONE    = done_q;
    assign PASS    = pass_q;

endmodule
