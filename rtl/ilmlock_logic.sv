// =============================================================================
// ilmlock_logic.sv: loop logic of the transmit clock PLL
// =============================================================================
`timescale 1ns / 1ps

module ilmlock_logic (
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

    // -------------------------------------------------------------------------
    // Clocks and decision
    // -------------------------------------------------------------------------
    // ref_n comes through a kit inverter, so its rising edge is the falling
    // reference edge. The decision is taken there, half a cycle after the
    // detector, and the codes move at the next rising reference edge: one
    // cycle of loop latency.
    logic reference;
    logic early;

    assign reference = ~ref_n;

    always_ff @(posedge ref_n or negedge reset_n) begin
        if (!reset_n)
            early <= 1'b0;
        else
            early <= ~early_n;
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic [4:0] control_coarse;
    logic [6:0] control_fine;
    logic [3:0] control_gain;
    logic       control_use_preset;
    logic       control_hold_gear;
    logic [4:0] control_floor;
    logic [3:0] filter_gear;
    logic       lock_state;
    logic       failed;

    regs regs (
        .clock            (reference),
        .reset_n          (reset_n),
        .preset_coarse_in (preset_coarse),
        .preset_fine_in   (preset_fine),
        .preset_gain_in   (preset_gain),
        .use_preset_in    (use_preset),
        .hold_gear_in     (hold_gear),
        .coarse_floor_in  (coarse_floor),
        .preset_coarse    (control_coarse),
        .preset_fine      (control_fine),
        .preset_gain      (control_gain),
        .use_preset       (control_use_preset),
        .hold_gear        (control_hold_gear),
        .coarse_floor     (control_floor),
        .gear_in          (filter_gear),
        .locked_in        (lock_state),
        .failure_in       (failed),
        .gear             (gear),
        .locked           (locked),
        .failure          (failure)
    );

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic search_start;
    logic search_done;
    logic search_failed;
    logic cal_start;
    logic cal_done;
    logic cal_failed;
    logic search_codes;
    logic calibrating;
    logic load;
    logic loaded;
    logic run;

    sequencer sequencer (
        .clock         (reference),
        .clock_falling (ref_n),
        .reset_n       (reset_n),
        .use_preset    (control_use_preset),
        .search_done   (search_done),
        .search_failed (search_failed),
        .cal_done      (cal_done),
        .cal_failed    (cal_failed),
        .search_start  (search_start),
        .cal_start     (cal_start),
        .search_codes  (search_codes),
        .calibrating   (calibrating),
        .load          (load),
        .loaded        (loaded),
        .run           (run),
        .failure       (failed),
        .arm           (arm),
        .sleep         (sleep),
        .fast          (fast)
    );

    // -------------------------------------------------------------------------
    // Frequency count, band search and fine-gain calibration
    // -------------------------------------------------------------------------
    logic signed [5:0]  advance;
    logic signed [15:0] count;
    logic               search_clear;
    logic               cal_clear;
    logic [4:0]         search_coarse;
    logic [4:0]         search_band;
    logic [4:0]         cal_coarse;
    logic [6:0]         cal_fine;
    logic [3:0]         cal_gain;
    logic [4:0]         cal_band;
    logic [3:0]         cal_fine_gain;
    logic [6:0]         cal_code;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]         cal_step_lsb;
    logic [7:0]         cal_margin_lsb;
    /* verilator lint_on UNUSEDSIGNAL */

    freq_count freq_count (
        .clock   (reference),
        .reset_n (reset_n),
        .state_n (state_n),
        .ti_n    (ti_n),
        .tq_n    (tq_n),
        .clear   (search_clear || cal_clear),
        .advance (advance),
        .count   (count)
    );

    band_search band_search (
        .clock   (reference),
        .reset_n (reset_n),
        .start   (search_start),
        .floor   (control_floor),
        .count   (count),
        .clear   (search_clear),
        .coarse  (search_coarse),
        .band    (search_band),
        .done    (search_done),
        .failed  (search_failed)
    );

    // The coarse step and 2 MHz in LSB are kept for recentring
    fine_cal fine_cal (
        .clock      (reference),
        .reset_n    (reset_n),
        .start      (cal_start),
        .band_in    (search_band),
        .floor      (control_floor),
        .count      (count),
        .clear      (cal_clear),
        .coarse     (cal_coarse),
        .fine       (cal_fine),
        .gain       (cal_gain),
        .band       (cal_band),
        .fine_gain  (cal_fine_gain),
        .code       (cal_code),
        .step_lsb   (cal_step_lsb),
        .margin_lsb (cal_margin_lsb),
        .done       (cal_done),
        .failed     (cal_failed)
    );

    // -------------------------------------------------------------------------
    // Held codes
    // -------------------------------------------------------------------------
    // At the load edge the codes come from the presets, or from calibration
    // when it ran.
    logic [4:0] start_coarse;
    logic [6:0] start_fine;
    logic [3:0] start_gain;
    logic [4:0] coarse_held;
    logic [3:0] gain_held;

    assign start_coarse = calibrating ? cal_band      : control_coarse;
    assign start_fine   = calibrating ? cal_code      : control_fine;
    assign start_gain   = calibrating ? cal_fine_gain : control_gain;

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            coarse_held <= '0;
            gain_held   <= '0;
        end else if (load) begin
            coarse_held <= start_coarse;
            gain_held   <= start_gain;
        end
    end

    // -------------------------------------------------------------------------
    // Fine path
    // -------------------------------------------------------------------------
    logic [12:0] fine_next;
    logic [6:0]  code;

    loop_filter loop_filter (
        .clock     (reference),
        .reset_n   (reset_n),
        .load      (load),
        .run       (run),
        .hold_gear (control_hold_gear),
        .early     (early),
        .start     (start_fine),
        .fine_next (fine_next),
        .gear      (filter_gear)
    );

    sigma_delta sigma_delta (
        .clock   (reference),
        .reset_n (reset_n),
        .enable  (load || loaded),
        .fine    (fine_next),
        .code    (code)
    );

    lock_detect lock_detect (
        .clock   (reference),
        .reset_n (reset_n),
        .load    (load),
        .run     (run),
        .early   (early),
        .gear    (filter_gear),
        .advance (advance),
        .locked  (lock_state)
    );

    // -------------------------------------------------------------------------
    // Bank lines
    // -------------------------------------------------------------------------
    // Every code leaves through a register that loads at each rising edge.
    // From preset codes the codes follow the preset registers until the
    // first load, so the bias and the banks settle to the preset band while
    // reset is held. Otherwise band search holds them at its start from reset
    // on, and search and calibration drive them while they run. A failure
    // holds them at mid-range, or at the floor when the floor lies above it.
    logic [4:0] coarse_next;
    logic [6:0] fine_code;
    logic [3:0] gain_next;

    always_comb begin
        if (load) begin
            coarse_next = start_coarse;
            fine_code   = code;
            gain_next   = start_gain;
        end else if (loaded) begin
            coarse_next = coarse_held;
            fine_code   = code;
            gain_next   = gain_held;
        end else if (search_codes) begin
            coarse_next = search_coarse;
            fine_code   = 7'd64;
            gain_next   = 4'd8;
        end else if (calibrating) begin
            coarse_next = cal_coarse;
            fine_code   = cal_fine;
            gain_next   = cal_gain;
        end else if (failed) begin
            coarse_next = (control_floor > 5'd16) ? control_floor : 5'd16;
            fine_code   = 7'd64;
            gain_next   = 4'd8;
        end else begin
            coarse_next = control_coarse;
            fine_code   = control_fine;
            gain_next   = control_gain;
        end
    end

    fine_map fine_map (
        .clock  (reference),
        .code   (fine_code),
        .unary  (fine_unary),
        .binary (fine_binary)
    );

    always_ff @(posedge reference) begin
        coarse    <= coarse_next;
        fine_gain <= gain_next;
    end

endmodule
