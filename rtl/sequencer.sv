// =============================================================================
// sequencer.sv: start-up, calibration and acquisition of the loop
// =============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 16,
    parameter int FAST_CYCLES = 256
) (
    input  logic clock,
    input  logic clock_falling,
    input  logic reset_n,
    input  logic use_preset,
    input  logic search_done,
    input  logic search_failed,
    input  logic cal_done,
    input  logic cal_failed,
    output logic search_start,
    output logic cal_start,
    output logic search_codes,
    output logic calibrating,
    output logic load,
    output logic loaded,
    output logic run,
    output logic failure,
    output logic arm,
    output logic sleep,
    output logic fast
);

    // Standby, wake, trim and recentring enter as states of their own
    typedef enum logic [3:0] {
        PRESET    = 4'd0,
        POWER_UP  = 4'd1,
        SEARCH    = 4'd2,
        CALIBRATE = 4'd3,
        RESTART   = 4'd4,
        SETTLE    = 4'd5,
        ACQUIRE   = 4'd6,
        FAIL      = 4'd7
    } state_t;

    state_t     state;
    state_t     state_next;
    logic [4:0] timer;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    // The restart edge is the reference edge that ends RESTART. The first
    // feedback edge in step comes at the edge that ends SETTLE, and the filter
    // applies that decision at the next edge.
    always_comb begin
        state_next = state;
        case (state)
            PRESET:
                if (use_preset)
                    state_next = RESTART;
                else
                    state_next = POWER_UP;

            POWER_UP:
                if (timer == 0)
                    state_next = SEARCH;

            SEARCH:
                if (search_done && search_failed)
                    state_next = FAIL;
                else if (search_done)
                    state_next = CALIBRATE;

            CALIBRATE:
                if (cal_done && cal_failed)
                    state_next = FAIL;
                else if (cal_done)
                    state_next = RESTART;

            RESTART:  state_next = SETTLE;
            SETTLE:   state_next = ACQUIRE;
            ACQUIRE:  state_next = ACQUIRE;
            default:  state_next = FAIL;
        endcase
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= PRESET;
            timer <= 5'(BIAS_CYCLES - 1);
        end else begin
            state <= state_next;
            if (state == POWER_UP && timer != 0)
                timer <= timer - 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Controls
    // -------------------------------------------------------------------------
    assign search_start = (state == POWER_UP) && (state_next == SEARCH);
    assign cal_start    = (state == SEARCH) && (state_next == CALIBRATE);
    assign search_codes = (state == SEARCH) || (!use_preset && (state == PRESET || state == POWER_UP));
    assign calibrating  = (state == CALIBRATE);
    assign load         = (state != RESTART) && (state_next == RESTART);
    assign loaded       = (state == RESTART) || (state == SETTLE) || (state == ACQUIRE);
    assign run          = (state == ACQUIRE);
    assign failure      = (state == FAIL);
    assign sleep        = 1'b0;

    // -------------------------------------------------------------------------
    // Filter bypass
    // -------------------------------------------------------------------------
    // fast closes the bypass of fhi's filter from reset, through band search
    // and calibration, and opens FAST_CYCLES edges after the load edge. The
    // last fg step, at most about 0.12 V of fhi, settles through the closed
    // bypass with a time constant of about 0.2 us at the slow corner, so
    // 2.56 us leave under a microvolt of it. Open, the filter's own time
    // constant is 21 us.
    logic [7:0] fast_timer;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fast       <= 1'b1;
            fast_timer <= 8'(FAST_CYCLES - 1);
        end else if (loaded && fast) begin
            if (fast_timer == 0)
                fast <= 1'b0;
            else
                fast_timer <= fast_timer - 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Restart arm
    // -------------------------------------------------------------------------
    // Raise arm on the falling reference edge, so that it is steady for half a
    // cycle either side of the restart edge whatever the clock insertion delay.
    always_ff @(posedge clock_falling or negedge reset_n) begin
        if (!reset_n)
            arm <= 1'b0;
        else
            arm <= (state == RESTART);
    end

endmodule
