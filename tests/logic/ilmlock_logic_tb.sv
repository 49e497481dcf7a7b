// =============================================================================
// ilmlock_logic_tb.sv: preset start sequence and loop latency of the logic
// =============================================================================
`timescale 1ns / 1ps

module ilmlock_logic_tb;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    logic        reference = 1'b1;
    logic        reset_n   = 1'b0;
    logic        early_n   = 1'b1;
    logic [4:0]  coarse;
    logic [30:0] fine_unary;
    logic [1:0]  fine_binary;
    logic [3:0]  fine_gain;
    logic        fast;
    logic        arm;
    logic        sleep;
    logic [3:0]  gear;
    logic        locked;
    logic        failure;

    ilmlock_logic dut (
        .ref_n         (~reference),
        .early_n       (early_n),
        .reset_n       (reset_n),
        .state_n       (8'hff),
        .ti_n          (1'b1),
        .tq_n          (1'b1),
        .preset_coarse (5'd19),
        .preset_fine   (7'd64),
        .preset_gain   (4'd9),
        .use_preset    (1'b1),
        .hold_gear     (1'b0),
        .coarse_floor  (5'd0),
        .coarse        (coarse),
        .fine_unary    (fine_unary),
        .fine_binary   (fine_binary),
        .fine_gain     (fine_gain),
        .fast          (fast),
        .arm           (arm),
        .sleep         (sleep),
        .gear          (gear),
        .locked        (locked),
        .failure       (failure)
    );

    // Reference rises at every multiple of 10 ns
    always #5 reference = ~reference;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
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

    function automatic int units();
        int total;
        total = 2 * fine_binary[1] + fine_binary[0];
        for (int k = 0; k < 31; k++)
            total += 4 * fine_unary[k];
        return total;
    endfunction

    // The detector's decision settles 1 ns after each rising reference edge
    task automatic decide_at(input real time_ns, input bit early);
        #(time_ns - $realtime);
        early_n = ~early;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Edges at 10 and 20 ns pass the presets through while reset is held, the
    // edge at 30 ns loads them, 40 ns is the restart edge and 50 ns the first
    // edge in step.
    realtime arm_rise  = 0.0;
    realtime arm_fall  = 0.0;
    realtime fast_fall = 0.0;

    always @(posedge arm) arm_rise = $realtime;
    always @(negedge arm) arm_fall = $realtime;
    always @(negedge fast) fast_fall = $realtime;

    initial begin
        #22 reset_n = 1'b1;

        // Presets while reset is held
        #3;
        check(coarse == 5'd19, "coarse preset");
        check(fine_gain == 4'd9, "fine-gain preset");
        check(units() == 64, "fine preset");
        check(sleep == 1'b0, "sleep low");
        check(failure == 1'b0 && locked == 1'b0 && gear == 0, "status clear");
        check(fast == 1'b1, "filter bypass closed from reset");

        // Decision at the restart edge is ignored
        decide_at(41.0, 1'b0);
        decide_at(51.0, 1'b1);
        decide_at(61.0, 1'b0);
        decide_at(71.0, 1'b1);

        #1;
        check(arm_rise == 35.0, $sformatf("arm rises at the falling edge before the restart edge (%0t)", arm_rise));
        check(arm_fall == 45.0, $sformatf("arm falls at the falling edge after it (%0t)", arm_fall));
    end

    // The code for each edge is read 1 ns after it
    initial begin
        #51 check(units() == 64, "no update from the decision at the restart edge");
        #8  check(units() == 64, "code steady before the next edge");
        #2  check(units() == 81, "decision at edge 50 reaches the code at edge 60");
        #10 check(units() == 48, "decision at edge 60 reaches the code at edge 70");
        #10 check(units() == 81, "decision at edge 70 reaches the code at edge 80");
        check(coarse == 5'd19 && fine_gain == 4'd9, "coarse and fine gain held");

        // The bypass opens 256 edges after the load edge at 30 ns
        #2507 check(fast == 1'b1, "filter bypass closed 255 edges after the load edge");
        #4    check(fast == 1'b0, "filter bypass open 256 edges after the load edge");
        check(fast_fall == 2590.0, $sformatf("filter bypass opens at the edge at 2590 ns (%0t)", fast_fall));

        $display("ilmlock_logic passed = %0d", passed);
        $display("ilmlock_logic failed = %0d", failed);
        if (failed != 0)
            $fatal(1, "ilmlock_logic bench failed");
        $finish;
    end

endmodule
