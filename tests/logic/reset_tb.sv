// =============================================================================
// reset_tb.sv: unknown outputs of the logic during and after reset
// =============================================================================
`timescale 1ns / 1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------
    logic        reference  = 1'b0;
    logic        reset_n    = 1'b0;
    logic        early_n    = 1'b1;
    logic        use_preset = 1'b1;
    logic [7:0]  state      = '0;
    logic [7:0]  retimed    = '0;
    logic        ti         = 1'b0;
    logic        tq         = 1'b0;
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

    ilmlock_cosim dut (
        .ref_n         (~reference),
        .early_n       (early_n),
        .reset_n       (reset_n),
        .state_n       (~retimed),
        .ti_n          (~ti),
        .tq_n          (~tq),
        .preset_coarse (5'd16),
        .preset_fine   (7'd64),
        .preset_gain   (4'd8),
        .use_preset    (use_preset),
        .hold_gear     (1'b0),
        .coarse_floor  (5'd2),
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

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // The reference rises at 5 ns and every 10 ns after. ti runs at 1.6 GHz
    // with tq a quarter period behind, and the Johnson state is retimed on
    // the falling ti edge, as div16 gives them to freq_count.
    always #5 reference = ~reference;

    always #0.3125 ti = ~ti;

    always @(ti) tq <= #0.15625 ti;

    always @(posedge ti) state <= {state[6:0], ~state[7]};

    always @(negedge ti) retimed <= #0.06 state;

    // Decisions that toggle at random after the reference edge
    int seed = 11;

    always @(posedge reference) begin
        #1 early_n = 1'($urandom(seed) % 2);
    end

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    int unknown = 0;
    int samples = 0;

    task automatic sample();
        logic [50:0] outputs;
        outputs = {coarse, fine_unary, fine_binary, fine_gain, fast, arm, sleep, gear, locked, failure};
        samples++;
        for (int i = 0; i < 51; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
    endtask

    // Reset is held over three rising edges. The bank registers take the
    // presets from the clock, so sampling in reset starts after the second.
    task automatic start(input logic preset, input int cycles);
        use_preset = preset;
        reset_n    = 1'b0;
        repeat (2) @(posedge reference);
        #2 sample();
        @(negedge reference);
        #2 sample();
        @(posedge reference);
        #2 sample();
        @(negedge reference);
        #2 reset_n = 1'b1;
        sample();

        // First edge after release, then every half cycle
        @(posedge reference);
        #1.5 sample();
        repeat (cycles) begin
            @(negedge reference);
            #2 sample();
            @(posedge reference);
            #2 sample();
        end
    endtask

    initial begin
        start(1'b1, 400);
        start(1'b0, 1800);

        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "outputs unknown during or after reset");
        $finish;
    end

endmodule
