// =============================================================================
// ilmlock_logic.sv: loop logic of the transmit clock PLL
// =============================================================================
`timescale 1ns / 1ps

module ilmlock_logic (
    input  logic       ref_n,
    input  logic       reset_n,
    input  logic       early_n,
    input  logic [4:0] preset_coarse,
    input  logic [6:0] preset_fine,
    input  logic [3:0] preset_gain,
    output logic [4:0] coarse,
    output logic [6:0] fine_unary,
    output logic [3:0] fine_binary,
    output logic [3:0] fine_gain,
    output logic       arm,
    output logic       sleep,
    output logic [3:0] gear
);

    // -------------------------------------------------------------------------
    // Clocks and decision
    // -------------------------------------------------------------------------
    // ref_n comes through a kit inverter, so its rising edge is the falling
    // reference edge. The decision is taken there, half a cycle after the
    // detector, and the codes move at the next rising reference edge: one
    // cycle of loop latency.
    logic reference;
    logic early;

    assign reference = ~ref_n;

    always_ff @(posedge ref_n or negedge reset_n) begin
        if (!reset_n)
            early <= 1'b0;
        else
            early <= ~early_n;
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic load;
    logic run;

    sequencer sequencer (
        .clock         (reference),
        .clock_falling (ref_n),
        .reset_n       (reset_n),
        .load          (load),
        .run           (run),
        .arm           (arm),
        .sleep         (sleep)
    );

    // -------------------------------------------------------------------------
    // Held codes
    // -------------------------------------------------------------------------
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            coarse    <= '0;
            fine_gain <= '0;
        end else if (load) begin
            coarse    <= preset_coarse;
            fine_gain <= preset_gain;
        end
    end

    // -------------------------------------------------------------------------
    // Fine path
    // -------------------------------------------------------------------------
    logic [12:0] fine;
    logic [6:0]  code;

    loop_filter loop_filter (
        .clock   (reference),
        .reset_n (reset_n),
        .load    (load),
        .run     (run),
        .early   (early),
        .preset  (preset_fine),
        .fine    (fine),
        .gear    (gear)
    );

    sigma_delta sigma_delta (
        .clock   (reference),
        .reset_n (reset_n),
        .fine    (fine),
        .code    (code)
    );

    fine_map fine_map (
        .code   (code),
        .unary  (fine_unary),
        .binary (fine_binary)
    );

endmodule
