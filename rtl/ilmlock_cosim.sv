// =============================================================================
// ilmlock_cosim.sv: top of the logic for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// vlnggen orders the ports of this top by its own rule, and ilmlock/logic.py
// reads that order back from the generated headers. Keep every port at 31 bits
// or fewer, since the d_cosim shim shifts a 32-bit integer.
module ilmlock_cosim (
    input  logic        ref_n,
    input  logic        early_n,
    input  logic        reset_n,
    input  logic [7:0]  state_n,
    input  logic        ti_n,
    input  logic        tq_n,
    input  logic [4:0]  preset_coarse,
    input  logic [6:0]  preset_fine,
    input  logic [3:0]  preset_gain,
    input  logic        use_preset,
    input  logic        hold_gear,
    input  logic [4:0]  coarse_floor,
    output logic [4:0]  coarse,
    output logic [30:0] fine_unary,
    output logic [1:0]  fine_binary,
    output logic [3:0]  fine_gain,
    output logic        fast,
    output logic        arm,
    output logic        sleep,
    output logic [3:0]  gear,
    output logic        locked,
    output logic        failure
);

    ilmlock_logic logic_core (.*);

endmodule
