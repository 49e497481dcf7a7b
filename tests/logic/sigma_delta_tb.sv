// =============================================================================
// sigma_delta_tb.sv: self-checking testbench of the modulator
// =============================================================================
`timescale 1ns / 1ps

module sigma_delta_tb;

    logic        clock   = 1'b0;
    logic        reset_n = 1'b0;
    logic [12:0] fine    = '0;
    logic [6:0]  code;

    sigma_delta dut (
        .clock   (clock),
        .reset_n (reset_n),
        .fine    (fine),
        .code    (code)
    );

    always #5 clock = ~clock;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL %0t %s", $time, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Mean over 64 cycles
    // -------------------------------------------------------------------------
    // Sample the code just before each edge, the value that the bank holds
    // for the cycle.
    task automatic average(input int whole, input int fraction);
        int sum;
        sum  = 0;
        fine = 13'(whole * 64 + fraction);
        repeat (64) begin
            @(negedge clock);
            check(int'(code) == whole || int'(code) == whole + 1, $sformatf("code %0d within one LSB of %0d", code, whole));
            sum += int'(code);
            @(posedge clock);
        end
        check(sum == 64 * whole + fraction, $sformatf("sum %0d for %0d + %0d/64", sum, whole, fraction));
    endtask

    int cases [10][2] = '{'{0, 0}, '{0, 1}, '{0, 63}, '{64, 32}, '{70, 19},
                          '{100, 45}, '{126, 63}, '{127, 0}, '{5, 7}, '{33, 50}};

    initial begin
        #12 reset_n = 1'b1;
        @(posedge clock);
        foreach (cases[i])
            average(cases[i][0], cases[i][1]);

        // Top code holds without a carry
        fine = 13'(127 * 64 + 63);
        repeat (8) begin
            @(negedge clock);
            check(code == 7'd127, "code holds at 127");
        end

        $display("sigma_delta passed = %0d", passed);
        $display("sigma_delta failed = %0d", failed);
        if (failed != 0)
            $fatal(1, "sigma_delta bench failed");
        $finish;
    end

endmodule
