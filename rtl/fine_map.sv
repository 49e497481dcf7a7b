// =============================================================================
// fine_map.sv: fine code to unary and binary bank lines
// =============================================================================
`timescale 1ns / 1ps

module fine_map (
    input  logic [6:0] code,
    output logic [6:0] unary,
    output logic [3:0] binary
);

    // Line k is set once the three MSBs exceed k
    for (genvar k = 0; k < 7; k++) begin : thermometer
        assign unary[k] = (code[6:4] > 3'(k));
    end

    assign binary = code[3:0];

endmodule
