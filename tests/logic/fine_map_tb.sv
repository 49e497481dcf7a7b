// =============================================================================
// fine_map_tb.sv: self-checking testbench of the bank map
// =============================================================================
`timescale 1ns / 1ps

module fine_map_tb;

    logic [6:0] code;
    logic [6:0] unary;
    logic [3:0] binary;

    fine_map dut (
        .code   (code),
        .unary  (unary),
        .binary (binary)
    );

    int passed = 0;
    int failed = 0;
    int units;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    initial begin
        // Every code
        for (int value = 0; value < 128; value++) begin
            code = 7'(value);
            #1;
            units = 8 * binary[3] + 4 * binary[2] + 2 * binary[1] + binary[0];
            for (int k = 0; k < 7; k++)
                units += 16 * unary[k];
            check(units == value, $sformatf("code %0d gives %0d units", value, units));
            check(unary == 7'((1 << (value / 16)) - 1), $sformatf("code %0d thermometer %b", value, unary));
        end

        // Boundaries named by the bank
        code = 7'd15;  #1 check(unary == 7'b0000000, "code 15 sets no unary line");
        code = 7'd16;  #1 check(unary == 7'b0000001, "code 16 sets fu0");
        code = 7'd31;  #1 check(unary == 7'b0000001 && binary == 4'hf, "code 31");
        code = 7'd112; #1 check(unary == 7'b1111111 && binary == 4'h0, "code 112 sets fu0 to fu6");
        code = 7'd127; #1 check(unary == 7'b1111111 && binary == 4'hf, "code 127");

        $display("fine_map passed = %0d", passed);
        $display("fine_map failed = %0d", failed);
        if (failed != 0)
            $fatal(1, "fine_map bench failed");
        $finish;
    end

endmodule
