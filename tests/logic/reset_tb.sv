// =============================================================================
// reset_tb.sv: unknown outputs of the logic after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    logic        reference = 1'b0;
    logic        reset_n   = 1'b1;
    logic        early_n   = 1'b1;
    logic [25:0] outputs;

    ilmlock_cosim dut (
        .inputs  ({4'd8, 7'd64, 5'd16, reset_n, early_n, ~reference}),
        .outputs (outputs)
    );

    always #5 reference = ~reference;

    // Decisions that toggle at random after the reference edge
    int seed = 11;

    always @(posedge reference) begin
        #1 early_n = 1'($urandom(seed) % 2);
    end

    int unknown = 0;
    int samples = 0;

    initial begin
        #3  reset_n = 1'b0;
        #30 reset_n = 1'b1;

        repeat (200) begin
            @(negedge reference);
            #2;
            samples++;
            for (int i = 0; i < 26; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown++;
        end

        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
