// =============================================================================
// sigma_delta.sv: first-order modulator on the fine fraction
// =============================================================================
`timescale 1ns / 1ps

module sigma_delta #(
    parameter int FINE_INTEGER  = 7,
    parameter int FINE_FRACTION = 6
) (
    input  logic                                  clock,
    input  logic                                  reset_n,
    input  logic [FINE_INTEGER+FINE_FRACTION-1:0] fine,
    output logic [FINE_INTEGER-1:0]               code
);

    logic [FINE_FRACTION-1:0] residue;
    logic [FINE_FRACTION:0]   sum;
    logic [FINE_INTEGER-1:0]  whole;

    assign whole = fine[FINE_INTEGER+FINE_FRACTION-1:FINE_FRACTION];
    assign sum   = {1'b0, residue} + {1'b0, fine[FINE_FRACTION-1:0]};

    // Hold the top code on a carry, which the filter's limit already prevents.
    assign code = (sum[FINE_FRACTION] && whole != '1) ? whole + 1'b1 : whole;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            residue <= '0;
        else
            residue <= sum[FINE_FRACTION-1:0];
    end

endmodule
