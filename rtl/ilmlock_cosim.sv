// =============================================================================
// ilmlock_cosim.sv: one-vector wrapper of the logic for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// vlnggen orders the ports of the cosimulated top by its own rule, so the
// wrapper has exactly one input and one output vector. ilmlock/logic.py holds
// the bit map.
module ilmlock_cosim (
    input  logic [18:0] inputs,
    output logic [25:0] outputs
);

    ilmlock_logic logic_core (
        .ref_n         (inputs[0]),
        .early_n       (inputs[1]),
        .reset_n       (inputs[2]),
        .preset_coarse (inputs[7:3]),
        .preset_fine   (inputs[14:8]),
        .preset_gain   (inputs[18:15]),
        .coarse        (outputs[4:0]),
        .fine_unary    (outputs[11:5]),
        .fine_binary   (outputs[15:12]),
        .fine_gain     (outputs[19:16]),
        .arm           (outputs[20]),
        .sleep         (outputs[21]),
        .gear          (outputs[25:22])
    );

endmodule
