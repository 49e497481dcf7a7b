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
    // Until the sequencer has loaded them, the codes follow the preset
    // registers, so the bias and the banks settle to the preset band while
    // reset is held rather than after the restart.
    logic       loaded;
    logic [4:0] coarse_held;
    logic [3:0] gain_held;

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            loaded      <= 1'b0;
            coarse_held <= '0;
            gain_held   <= '0;
        end else if (load) begin
            loaded      <= 1'b1;
            coarse_held <= preset_coarse;
            gain_held   <= preset_gain;
        end
    end

    assign coarse    = loaded ? coarse_held : preset_coarse;
    assign fine_gain = loaded ? gain_held   : preset_gain;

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
        .code   (loaded ? code : preset_fine),
        .unary  (fine_unary),
        .binary (fine_binary)
    );

endmodule
