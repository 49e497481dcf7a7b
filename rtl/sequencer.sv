// =============================================================================
// sequencer.sv: loop start from preset codes
// =============================================================================
`timescale 1ns / 1ps

module sequencer (
    input  logic clock,
    input  logic clock_falling,
    input  logic reset_n,
    output logic load,
    output logic run,
    output logic arm,
    output logic sleep
);

    typedef enum logic [1:0] {
        PRESET  = 2'd0,
        RESTART = 2'd1,
        SETTLE  = 2'd2,
        ACQUIRE = 2'd3
    } state_t;

    state_t state;

    // -------------------------------------------------------------------------
    // Start sequence
    // -------------------------------------------------------------------------
    // The restart edge is the reference edge that ends RESTART. The first
    // feedback edge in step comes at the edge that ends SETTLE, and the filter
    // applies that decision at the next edge.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            state <= PRESET;
        else
            case (state)
                PRESET:  state <= RESTART;
                RESTART: state <= SETTLE;
                SETTLE:  state <= ACQUIRE;
                default: state <= ACQUIRE;
            endcase
    end

    assign load  = (state == PRESET);
    assign run   = (state == ACQUIRE);
    assign sleep = 1'b0;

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
