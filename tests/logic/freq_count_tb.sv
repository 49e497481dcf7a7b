// =============================================================================
// freq_count_tb.sv: self-checking testbench of the frequency counter
// =============================================================================
`timescale 1ns / 1ps

module freq_count_tb;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    logic               clock   = 1'b0;
    logic               reset_n = 1'b0;
    logic               clear   = 1'b0;
    logic [7:0]         state_n = 8'hff;
    logic               ti_n    = 1'b1;
    logic               tq_n    = 1'b1;
    logic signed [5:0]  advance;
    logic signed [15:0] count;

    freq_count dut (
        .clock   (clock),
        .reset_n (reset_n),
        .state_n (state_n),
        .ti_n    (ti_n),
        .tq_n    (tq_n),
        .clear   (clear),
        .advance (advance),
        .count   (count)
    );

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
    // Divider levels at a phase of u ti cycles
    // -------------------------------------------------------------------------
    // ti is high over the first half of each cycle and tq a quarter cycle
    // later. The Johnson state advances on the rising ti edge and is retimed
    // at the falling one, reaching the counter retime ti cycles later.
    real retime = 0.1;

    function automatic logic [7:0] johnson(input int index);
        index = ((index % 16) + 16) % 16;
        return index <= 8 ? 8'((1 << index) - 1) : 8'(8'hff << (index - 8));
    endfunction

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    task automatic levels(input real u);
        state_n = ~johnson(int'($floor(u - 0.5 - retime)));
        ti_n    = !(fraction(u) < 0.5);
        tq_n    = !(fraction(u - 0.25) < 0.5);
    endtask

    // -------------------------------------------------------------------------
    // One count
    // -------------------------------------------------------------------------
    // ti runs at rate ti cycles per reference cycle from phase start. The
    // levels are set just before each edge, the counter is cleared after a
    // run-in and read after the cycles of the window. The run-in runs one
    // half DCO cycle fast, so the phase passes every quadrant before the
    // window, as it does in the band search before each count. A start from
    // a phase jump straight into a slow drift may take the old index for the
    // new one until the phase leaves the two quadrants next to the falling
    // ti edge. Each level reaches the count three edges after it is set.
    task automatic measure(input real start, input real rate, input int cycles, output int result,
                           output int worst);
        real u;
        u     = start;
        worst = 0;
        for (int edge_index = 0; edge_index <= cycles + 9; edge_index++) begin
            levels(u);
            clear = (edge_index == 9);
            #1 clock = 1'b1;
            #4 clock = 1'b0;
            #5;
            u = u + (edge_index < 6 ? 16.25 : rate);
            if (edge_index > 9) begin
                int size;
                size  = int'(advance) < 0 ? -int'(advance) : int'(advance);
                worst = size > worst ? size : worst;
            end
        end
        result = int'(count);
    endtask

    int  result;
    int  worst;
    real delays [4] = '{0.1, 0.2, -0.05, -0.2};

    initial begin
        #3 reset_n = 1'b1;

        // On frequency at every sampling phase, with the state changing
        // before and after the falling ti edge
        foreach (delays[i]) begin
            retime = delays[i];
            for (int step = 0; step < 64; step++) begin
                measure(step / 64.0 + 0.003, 16.0, 32, result, worst);
                check(result == 0, $sformatf("count %0d on frequency at phase %0d/64", result, step));
                check(worst == 0, $sformatf("advance of %0d on frequency at phase %0d/64", worst, step));
            end
            measure(0.55, 16.0 + 1.0 / 128.0, 128, result, worst);
            check(result >= 3 && result <= 5, $sformatf("count %0d for 4 half cycles, retime %f", result, retime));
            check(worst <= 1, $sformatf("advance of %0d for a small error, retime %f", worst, retime));
            measure(0.55, 16.0 - 1.0 / 128.0, 128, result, worst);
            check(result >= -5 && result <= -3, $sformatf("count %0d for -4 half cycles, retime %f", result, retime));
            check(worst <= 1, $sformatf("advance of %0d for a small error, retime %f", worst, retime));
        end
        retime = 0.1;

        // One and two half DCO cycles a reference cycle either way
        measure(0.11, 16.25, 128, result, worst);
        check(result == 128, $sformatf("count %0d one half cycle fast", result));
        measure(0.61, 15.75, 128, result, worst);
        check(result == -128, $sformatf("count %0d one half cycle slow", result));
        measure(0.37, 16.5, 128, result, worst);
        check(result == 256, $sformatf("count %0d two half cycles fast", result));
        measure(0.87, 15.5, 128, result, worst);
        check(result == -256, $sformatf("count %0d two half cycles slow", result));

        // A small error, 4 half cycles over 128 reference cycles
        measure(0.55, 16.0 + 1.0 / 128.0, 128, result, worst);
        check(result >= 3 && result <= 5, $sformatf("count %0d for 4 half cycles over the window", result));
        check(worst <= 1, $sformatf("advance of %0d for a small error", worst));

        // Large errors of 20% either way keep their sign
        measure(0.21, 19.2, 64, result, worst);
        check(result > 64 * 12 && result < 64 * 13, $sformatf("count %0d at 20%% fast", result));
        measure(0.71, 12.8, 64, result, worst);
        check(result < -64 * 12 && result > -64 * 13, $sformatf("count %0d at 20%% slow", result));

        $display("freq_count passed = %0d", passed);
        $display("freq_count failed = %0d", failed);
        if (failed != 0)
            $fatal(1, "freq_count bench failed");
        $finish;
    end

endmodule
