// =============================================================================
// fine_cal.sv: fine-gain trim from six counts of the searched band
// =============================================================================
`timescale 1ns / 1ps

// The counts are taken on band b at fine codes 0 and 127 with fg at FG_LOW and
// FG_HIGH, and on both neighbouring bands at code 0 and FG_HIGH. The span is
// linear in fg through the first four, and fg is the code whose span is
// nearest the larger of the two coarse steps plus 5 MHz. The start code, the
// coarse step and 2 MHz then follow in LSB at that span, and the band whose
// start code is nearest mid-range is taken.
//
// Both steps are counted because a binary bank's step shrinks across a major
// carry (band 7 to 8 at the slow corner is 13.2 MHz against 17.5 on the band
// above), and a span sized on the short step leaves no overlap on the long
// one. The band above is skipped on band 0, on band 31 (whose one neighbour
// is counted already) and where it lies above the floor's reach.
module fine_cal #(
    parameter int SETTLE_CYCLES = 8,
    parameter int COUNT_CYCLES  = 128,   // 0.39 MHz a count
    parameter int FG_LOW        = 4,
    parameter int FG_HIGH       = 12,
    parameter int CODE_MIN      = 4,
    parameter int CODE_MAX      = 123
) (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               start,
    input  logic [4:0]         band_in,
    input  logic [4:0]         floor,
    input  logic signed [15:0] count,
    output logic               clear,
    output logic [4:0]         coarse,
    output logic [6:0]         fine,
    output logic [3:0]         gain,
    output logic [4:0]         band,
    output logic [3:0]         fine_gain,
    output logic [6:0]         code,
    output logic [7:0]         step_lsb,
    output logic [7:0]         margin_lsb,
    output logic               done,
    output logic               failed
);

    // -------------------------------------------------------------------------
    // Constants in counts
    // -------------------------------------------------------------------------
    // Spans are kept times FG_STEPS (8) and compared with the target at five
    // times that, so 5 MHz (12.8 counts) enters as 5 * 8 * 12.8 = 512. 2 MHz
    // is 5.12 counts, and 127 * 8 * 5.12 rounds to 5202.
    localparam int FG_STEPS     = FG_HIGH - FG_LOW;
    localparam int SPAN_MARGIN  = 64 * FG_STEPS;
    localparam int DRIFT_COUNTS = (127 * FG_STEPS * 512 + 50) / 100;

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        SET      = 4'd1,
        SETTLE   = 4'd2,
        COUNT    = 4'd3,
        PREPARE  = 4'd4,
        SWEEP    = 4'd5,
        CHECK    = 4'd6,
        CODE     = 4'd7,
        STEP     = 4'd8,
        MARGIN   = 4'd9,
        CHOOSE   = 4'd10,
        FINISH   = 4'd11
    } state_t;

    state_t state;

    // -------------------------------------------------------------------------
    // Counts
    // -------------------------------------------------------------------------
    logic signed [15:0] counts [6];
    logic [2:0]         index;
    logic [2:0]         last_index;
    logic [7:0]         timer;
    logic [4:0]         neighbour;
    logic               neighbour_below;
    logic               above_ok;

    assign neighbour_below = (band_in == 5'd31);
    assign neighbour       = neighbour_below ? 5'd30 : band_in + 1'b1;
    assign above_ok        = band_in != 5'd0 && band_in != 5'd31 && band_in > floor;
    assign last_index      = above_ok ? 3'd5 : 3'd4;
    assign clear           = (state == SETTLE) && (timer == 0);

    // -------------------------------------------------------------------------
    // Gain law
    // -------------------------------------------------------------------------
    logic signed [19:0] span_low;
    logic signed [19:0] span_high;
    logic signed [19:0] slope;
    logic signed [19:0] step_below;
    logic signed [19:0] step_above;
    logic signed [19:0] coarse_step;
    logic signed [19:0] top_slope;
    logic signed [19:0] span8;
    logic signed [19:0] top8;
    logic signed [19:0] miss;
    logic [19:0]        miss_size;
    logic [19:0]        best_miss;
    logic signed [19:0] best_span8;
    logic signed [19:0] best_top8;
    logic [3:0]         best_gain;
    logic [4:0]         sweep_gain;

    assign span_low    = 20'(counts[0]) - 20'(counts[1]);
    assign span_high   = 20'(counts[2]) - 20'(counts[3]);
    assign slope       = span_high - span_low;
    assign top_slope   = 20'(counts[2]) - 20'(counts[0]);
    assign step_below  = neighbour_below ? 20'(counts[4]) - 20'(counts[2])
                                         : 20'(counts[2]) - 20'(counts[4]);
    assign step_above  = 20'(counts[5]) - 20'(counts[2]);
    assign coarse_step = (above_ok && step_above > step_below) ? step_above : step_below;

    assign miss      = 20'(5 * span8 - (5 * FG_STEPS * coarse_step + SPAN_MARGIN));
    assign miss_size = miss < 0 ? 20'(-miss) : 20'(miss);

    // -------------------------------------------------------------------------
    // Division
    // -------------------------------------------------------------------------
    logic        divide;
    logic [23:0] numerator;
    logic [24:0] quotient;
    logic        divided;

    divider #(
        .NUMERATOR   (24),
        .DENOMINATOR (16)
    ) divider (
        .clock       (clock),
        .reset_n     (reset_n),
        .start       (divide),
        .numerator   (numerator),
        .denominator (best_span8[15:0]),
        .quotient    (quotient),
        .done        (divided)
    );

    // -------------------------------------------------------------------------
    // Band choice
    // -------------------------------------------------------------------------
    // Start codes in LSB, signed, on the band and on its two neighbours
    logic signed [11:0] start_code;
    logic signed [11:0] lower_code;
    logic signed [11:0] upper_code;
    logic               lower_ok;
    logic               upper_ok;
    logic [11:0]        distance;
    logic [11:0]        lower_distance;
    logic [11:0]        upper_distance;

    function automatic logic [11:0] from_middle(input logic signed [11:0] value);
        logic signed [11:0] twice;
        twice = 2 * value - 12'sd127;
        return twice < 0 ? 12'(-twice) : 12'(twice);
    endfunction

    assign lower_code     = start_code - 12'(step_lsb);
    assign upper_code     = start_code + 12'(step_lsb);
    assign lower_ok       = band_in != 5'd31;
    assign upper_ok       = band_in > floor;
    assign distance       = from_middle(start_code);
    assign lower_distance = from_middle(lower_code);
    assign upper_distance = from_middle(upper_code);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    logic               top_negative;
    logic [19:0]        top_size;
    logic signed [11:0] chosen;

    assign top_size = best_top8 < 0 ? 20'(-best_top8) : 20'(best_top8);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            index        <= '0;
            timer        <= '0;
            coarse       <= 5'd16;
            fine         <= 7'd64;
            gain         <= 4'd8;
            for (int i = 0; i < 6; i++)
                counts[i] <= '0;
            span8        <= '0;
            top8         <= '0;
            best_miss    <= '0;
            best_span8   <= '0;
            best_top8    <= '0;
            best_gain    <= '0;
            sweep_gain   <= '0;
            divide       <= 1'b0;
            numerator    <= '0;
            top_negative <= 1'b0;
            start_code   <= '0;
            chosen       <= '0;
            band         <= 5'd16;
            fine_gain    <= 4'd8;
            code         <= 7'd64;
            step_lsb     <= '0;
            margin_lsb   <= '0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            done   <= 1'b0;
            divide <= 1'b0;
            case (state)
                // The first count's codes are set at the start edge, so the
                // bank never sees the last ones of an earlier calibration
                IDLE:
                    if (start) begin
                        coarse <= band_in;
                        fine   <= 7'd0;
                        gain   <= 4'(FG_LOW);
                        index  <= '0;
                        timer  <= 8'(SETTLE_CYCLES - 1);
                        failed <= 1'b0;
                        state  <= SETTLE;
                    end

                // Band, code and fg of each count
                SET: begin
                    coarse <= (index == 3'd4) ? neighbour : (index == 3'd5) ? band_in - 1'b1 : band_in;
                    fine   <= (index == 3'd1 || index == 3'd3) ? 7'd127 : 7'd0;
                    gain   <= (index < 3'd2) ? 4'(FG_LOW) : 4'(FG_HIGH);
                    timer  <= 8'(SETTLE_CYCLES - 1);
                    if (index == 3'd4 && neighbour_below && neighbour < floor) begin
                        failed <= 1'b1;
                        state  <= FINISH;
                    end else
                        state <= SETTLE;
                end

                // Clear at the last settling edge, read a whole window later
                SETTLE:
                    if (timer == 0) begin
                        timer <= 8'(COUNT_CYCLES);
                        state <= COUNT;
                    end else
                        timer <= timer - 1'b1;

                COUNT:
                    if (timer == 0) begin
                        counts[index] <= count;
                        index         <= index + 1'b1;
                        if (index == last_index)
                            state <= PREPARE;
                        else
                            state <= SET;
                    end else
                        timer <= timer - 1'b1;

                // Span and code-0 count, times FG_STEPS, at fg 0
                PREPARE: begin
                    span8      <= 20'(FG_STEPS * span_low - FG_LOW * slope);
                    top8       <= 20'(FG_STEPS * counts[0] - FG_LOW * top_slope);
                    best_miss  <= '1;
                    sweep_gain <= '0;
                    state      <= SWEEP;
                end

                // fg whose span is nearest the target, the lowest on a tie
                SWEEP: begin
                    if (miss_size < best_miss) begin
                        best_miss  <= miss_size;
                        best_span8 <= span8;
                        best_top8  <= top8;
                        best_gain  <= sweep_gain[3:0];
                    end
                    span8      <= span8 + slope;
                    top8       <= top8 + top_slope;
                    sweep_gain <= sweep_gain + 1'b1;
                    if (sweep_gain == 5'd15)
                        state <= CHECK;
                end

                CHECK:
                    if (coarse_step <= 0 || best_span8 <= 0 || best_span8 > 20'sd32767) begin
                        failed <= 1'b1;
                        state  <= FINISH;
                    end else begin
                        top_negative <= best_top8 < 0;
                        numerator    <= 24'(127 * top_size);
                        divide       <= 1'b1;
                        state        <= CODE;
                    end

                // Start code, coarse step and 2 MHz, in LSB at the chosen span
                CODE:
                    if (divided) begin
                        start_code <= top_negative ? -12'(quotient[10:0]) : 12'(quotient[10:0]);
                        if (quotient > 25'd1023) begin
                            failed <= 1'b1;
                            state  <= FINISH;
                        end else begin
                            numerator <= 24'(127 * FG_STEPS * coarse_step);
                            divide    <= 1'b1;
                            state     <= STEP;
                        end
                    end

                STEP:
                    if (divided) begin
                        step_lsb  <= (quotient > 25'd255) ? 8'd255 : quotient[7:0];
                        numerator <= 24'(DRIFT_COUNTS);
                        divide    <= 1'b1;
                        state     <= MARGIN;
                    end

                MARGIN:
                    if (divided) begin
                        margin_lsb <= (quotient > 25'd255) ? 8'd255 : quotient[7:0];
                        state      <= CHOOSE;
                    end

                CHOOSE: begin
                    if (lower_ok && lower_distance < distance && (!upper_ok || lower_distance <= upper_distance)) begin
                        band   <= band_in + 1'b1;
                        chosen <= lower_code;
                    end else if (upper_ok && upper_distance < distance) begin
                        band   <= band_in - 1'b1;
                        chosen <= upper_code;
                    end else begin
                        band   <= band_in;
                        chosen <= start_code;
                    end
                    fine_gain <= best_gain;
                    state     <= FINISH;
                end

                default: begin
                    if (!failed && (chosen < $signed(12'(CODE_MIN)) || chosen > $signed(12'(CODE_MAX))))
                        failed <= 1'b1;
                    code  <= 7'(chosen);
                    done  <= 1'b1;
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
