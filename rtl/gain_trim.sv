`timescale 1ps/1ps

module gain_trim #(
    parameter int TRIM_CENTRE = 82
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       measure_done,
    input  logic [9:0] measure_count,
    output logic       measure_start,
    output logic [7:0] code,
    output logic [2:0] pump,
    output logic [7:0] start_code,
    output logic       out_of_range,
    output logic       done
);

    localparam logic [9:0] TARGET = 10'd256;
    localparam int TARGET_SQUARE = int'(TARGET) * int'(TARGET);
    localparam logic [7:0] CODE_LOW = 8'd16;
    localparam logic [7:0] CODE_HIGH = 8'd240;
    localparam int CODE_SPAN = 224;
    localparam int SLOPE_SCALE = 128;

    // round(centre * 1.12^power), half up, in integers
    function automatic int scaled(input int centre, input int power);
        longint numerator;
        longint denominator;
        numerator = centre;
        denominator = 1;
        for (int i = 0; i < power; i++) begin
            numerator = numerator * 112;
            denominator = denominator * 100;
        end
        for (int i = 0; i < -power; i++) begin
            numerator = numerator * 100;
            denominator = denominator * 112;
        end
        return int'((2 * numerator + denominator) / (2 * denominator));
    endfunction

    // round(128 * centre * 1.12^(power + 1/2)), half up, with 1.0583005 for the square root of 1.12
    function automatic longint bound(input int centre, input int power);
        longint numerator;
        longint denominator;
        numerator = longint'(SLOPE_SCALE) * centre * 64'd10583005;
        denominator = 64'd10000000;
        for (int i = 0; i < power; i++) begin
            numerator = numerator * 112;
            denominator = denominator * 100;
        end
        for (int i = 0; i < -power; i++) begin
            numerator = numerator * 100;
            denominator = denominator * 112;
        end
        return (2 * numerator + denominator) / (2 * denominator);
    endfunction

    // past the limits no pump code holds the bandwidth: the end codes leave alpha 1.12^4 below or
    // 1.12^3 above its target, where the loop at tt and 250 MHz reaches 4 and 8 MHz
    localparam int LIMIT_LOW = scaled(SLOPE_SCALE * TRIM_CENTRE, -7);
    localparam int LIMIT_HIGH = scaled(SLOPE_SCALE * TRIM_CENTRE, 7);
    localparam longint BOUND_1 = bound(TRIM_CENTRE, 3);
    localparam longint BOUND_2 = bound(TRIM_CENTRE, 2);
    localparam longint BOUND_3 = bound(TRIM_CENTRE, 1);
    localparam longint BOUND_4 = bound(TRIM_CENTRE, 0);
    localparam longint BOUND_5 = bound(TRIM_CENTRE, -1);
    localparam longint BOUND_6 = bound(TRIM_CENTRE, -2);
    localparam longint BOUND_7 = bound(TRIM_CENTRE, -3);

    typedef enum logic [3:0] {IDLE, LOW, LOW_WAIT, HIGH, HIGH_WAIT, DIVIDE, FINISH, CORRECT, SCALE} state_t;

    state_t state;
    logic [9:0]  count_low;
    logic [9:0]  count_high;
    logic [10:0] difference;
    logic [19:0] measure_square;
    logic [19:0] low_square;
    logic        below_target;
    logic [29:0] numerator;
    logic [20:0] denominator;
    logic [29:0] quotient;
    logic [20:0] remainder;
    logic [4:0]  bit_index;
    logic [21:0] shifted;
    logic [2:0]  pump_choice;
    logic        start_outside;
    logic signed [5:0] offset;
    logic signed [9:0] offset_start;
    logic [7:0]  ratio;
    logic [17:0] scaled_difference;

    assign difference = {1'b0, count_high} - {1'b0, count_low};
    assign measure_square = measure_count * measure_count;

    // the tuning curve bends more than the square law, so the interpolated code is moved by the
    // offset that every band shares there
    start_offset shift (
        .index(start_code[7:3]),
        .offset(offset)
    );

    assign offset_start = $signed({2'b00, start_code}) + offset;

    // local slope near the start code over the chord between the trim codes
    slope_ratio slope (
        .index(start_code[7:3]),
        .ratio(ratio)
    );

    assign scaled_difference = difference[9:0] * ratio;

    // pump code: how many bounds the scaled difference does not exceed
    always_comb begin
        pump_choice = 3'd0;
        if (longint'(scaled_difference) <= BOUND_1) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_2) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_3) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_4) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_5) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_6) pump_choice = pump_choice + 3'd1;
        if (longint'(scaled_difference) <= BOUND_7) pump_choice = pump_choice + 3'd1;
    end

    // start code 16 + round(224 * (256^2 - count_low^2) / (count_high^2 - count_low^2)) by
    // restoring division of magnitudes, with the half-up rounding of either sign added to the numerator
    assign shifted = {remainder, numerator[bit_index]};

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count_low <= '0;
            count_high <= '0;
            low_square <= '0;
            below_target <= 1'b0;
            numerator <= '0;
            denominator <= '0;
            quotient <= '0;
            remainder <= '0;
            bit_index <= '0;
            code <= CODE_LOW;
            pump <= 3'd4;
            start_code <= 8'd128;
            start_outside <= 1'b0;
            out_of_range <= 1'b0;
            measure_start <= 1'b0;
            done <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            done <= 1'b0;
            if (cancel)
                state <= IDLE;
            else case (state)
                IDLE:
                    if (start) begin
                        code <= CODE_LOW;
                        out_of_range <= 1'b0;
                        state <= LOW;
                    end

                LOW: begin
                    measure_start <= 1'b1;
                    state <= LOW_WAIT;
                end

                LOW_WAIT:
                    if (measure_done) begin
                        count_low <= measure_count;
                        low_square <= measure_square;
                        code <= CODE_HIGH;
                        state <= HIGH;
                    end

                HIGH: begin
                    measure_start <= 1'b1;
                    state <= HIGH_WAIT;
                end

                HIGH_WAIT:
                    if (measure_done) begin
                        count_high <= measure_count;
                        state <= DIVIDE;
                        bit_index <= 5'd29;
                        quotient <= '0;
                        remainder <= '0;
                        below_target <= count_low < TARGET;
                        if (count_low <= TARGET)
                            numerator <= 30'((TARGET_SQUARE - low_square) * 2 * CODE_SPAN);
                        else
                            numerator <= 30'((low_square - TARGET_SQUARE) * 2 * CODE_SPAN);
                        denominator <= {measure_square - low_square, 1'b0};
                    end

                DIVIDE: begin
                    if (bit_index == 5'd29) begin
                        numerator <= below_target ? numerator + 30'(denominator >> 1)
                                                  : numerator + 30'(denominator >> 1) - 30'd1;
                        bit_index <= bit_index - 5'd1;
                        remainder <= '0;
                    end
                    if (bit_index != 5'd29) begin
                        if (shifted >= {1'b0, denominator}) begin
                            remainder <= 21'(shifted - {1'b0, denominator});
                            quotient <= {quotient[28:0], 1'b1};
                        end else begin
                            remainder <= shifted[20:0];
                            quotient <= {quotient[28:0], 1'b0};
                        end
                        if (bit_index == 5'd0)
                            state <= FINISH;
                        else
                            bit_index <= bit_index - 5'd1;
                    end
                end

                FINISH: begin
                    start_outside <= below_target ? quotient > 30'd239 : quotient > 30'd16;
                    if (below_target)
                        start_code <= quotient > 30'd239 ? 8'd255 : 8'(quotient + 30'd16);
                    else
                        start_code <= quotient > 30'd16 ? 8'd0 : 8'(30'd16 - quotient);
                    state <= CORRECT;
                end

                CORRECT: begin
                    if (offset_start < 0)
                        start_code <= 8'd0;
                    else if (offset_start > 255)
                        start_code <= 8'd255;
                    else
                        start_code <= 8'(offset_start);
                    state <= SCALE;
                end

                SCALE: begin
                    pump <= pump_choice;
                    out_of_range <= difference[10] || start_outside || int'(scaled_difference) < LIMIT_LOW
                                    || int'(scaled_difference) > LIMIT_HIGH;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
