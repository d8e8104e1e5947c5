`timescale 1ps/1ps

module sequencer (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [1:0] mode,
    input  logic       force_band,
    input  logic [3:0] forced_band,
    input  logic       decision,
    input  logic [7:0] integral_code,
    input  logic       stopped,
    input  logic       reference_lost,
    input  logic       search_done,
    input  logic [3:0] search_band,
    input  logic       trim_done,
    input  logic       trim_out_of_range,
    input  logic [2:0] trim_pump,
    input  logic [7:0] trim_start_code,
    input  logic [7:0] trim_code,
    output logic [3:0] state,
    output logic       search_start,
    output logic       trim_start,
    output logic       cancel,
    output logic [3:0] band,
    output logic [2:0] pump,
    output logic       cp_on,
    output logic       load,
    output logic [7:0] load_code,
    output logic       hold,
    output logic [1:0] gear,
    output logic       searching,
    output logic       watching,
    output logic       tracking,
    output logic       cal_fail
);

    localparam logic [1:0] HOLD = 2'd1;
    localparam logic [1:0] POWER_DOWN = 2'd2;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] STARTUP = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] TRIM = 4'd3;
    localparam logic [3:0] SETTLE = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] TRACK = 4'd6;
    localparam logic [3:0] WAIT_REFERENCE = 4'd7;
    localparam logic [3:0] FAILED = 4'd8;
    localparam logic [3:0] WAIT_DIVIDER = 4'd9;

    logic [7:0] cycles;
    logic [2:0] reversals;
    logic       first_decision;
    logic       last_decision;
    logic       fresh;
    logic       resume;
    logic       at_end;
    logic       shallow;
    logic       settled;
    logic       gear_over;

    assign at_end = integral_code == 8'd0 || integral_code == 8'd255;

    // in the top 32 codes the ring's gain per LSB is a quarter to three fifths of the mean slope that
    // sets the pump and both paths slow by that factor, so a start code there gets four times the
    // settling cycles and gear decisions and starts in the 2^-4 gear
    assign shallow = trim_start_code[7:5] == 3'b111;
    assign settled = cycles == (shallow ? 8'd63 : 8'd15);
    assign gear_over = cycles == (shallow ? 8'd255 : 8'd63)
                       || (reversals == 3'd3 && !first_decision && decision != last_decision);

    // accumulator control
    always_comb begin
        load = 1'b0;
        load_code = 8'd128;
        hold = 1'b1;
        case (state)
            IDLE, STARTUP, SEARCH:
                load = 1'b1;
            TRIM: begin
                load = 1'b1;
                load_code = trim_code;
            end
            SETTLE: begin
                load = fresh;
                load_code = trim_start_code;
            end
            ACQUIRE, TRACK:
                hold = mode == HOLD;
            default: ;
        endcase
    end

    assign searching = state == SEARCH;
    assign watching = state == ACQUIRE || state == TRACK || state == WAIT_DIVIDER;
    assign tracking = state == TRACK;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            cycles <= '0;
            reversals <= '0;
            first_decision <= 1'b1;
            last_decision <= 1'b0;
            fresh <= 1'b0;
            resume <= 1'b0;
            search_start <= 1'b0;
            trim_start <= 1'b0;
            cancel <= 1'b0;
            band <= 4'd8;
            pump <= 3'd4;
            cp_on <= 1'b0;
            gear <= 2'd0;
            cal_fail <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start <= 1'b0;
            cancel <= 1'b0;

            if (mode == POWER_DOWN) begin
                state <= IDLE;
                cancel <= 1'b1;
                cp_on <= 1'b0;
                cal_fail <= 1'b0;
            end else if (reference_lost && state != IDLE && state != FAILED && state != WAIT_REFERENCE) begin
                // the counts of a search or trim cut by the outage are worthless, so those start over
                resume <= state == SETTLE || state == ACQUIRE || state == TRACK;
                state <= WAIT_REFERENCE;
                cancel <= 1'b1;
            end else case (state)
                IDLE: begin
                    state <= STARTUP;
                    cycles <= '0;
                end

                STARTUP: begin
                    cp_on <= 1'b0;
                    cycles <= cycles + 8'd1;
                    if (cycles == 8'd15) begin
                        if (force_band) begin
                            band <= forced_band;
                            trim_start <= 1'b1;
                            state <= TRIM;
                        end else begin
                            search_start <= 1'b1;
                            state <= SEARCH;
                        end
                    end
                end

                SEARCH:
                    if (search_done) begin
                        band <= search_band;
                        trim_start <= 1'b1;
                        state <= TRIM;
                    end

                TRIM: begin
                    cp_on <= 1'b0;
                    if (trim_done) begin
                        if (trim_out_of_range) begin
                            cal_fail <= 1'b1;
                            state <= FAILED;
                        end else begin
                            pump <= trim_pump;
                            fresh <= 1'b1;
                            cycles <= '0;
                            state <= SETTLE;
                        end
                    end
                end

                // proportional path alone before the integral path is released
                SETTLE: begin
                    cp_on <= 1'b1;
                    fresh <= 1'b0;
                    cycles <= cycles + 8'd1;
                    if (settled) begin
                        gear <= shallow ? 2'd1 : 2'd0;
                        cycles <= '0;
                        reversals <= '0;
                        first_decision <= 1'b1;
                        state <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    first_decision <= 1'b0;
                    last_decision <= decision;
                    cycles <= cycles + 8'd1;
                    if (!first_decision && decision != last_decision)
                        reversals <= reversals + 3'd1;
                    if (at_end) begin
                        cal_fail <= 1'b1;
                        cp_on <= 1'b0;
                        state <= FAILED;
                    end else if (stopped) begin
                        cp_on <= 1'b0;
                        state <= WAIT_DIVIDER;
                    end else if (gear_over) begin
                        cycles <= '0;
                        reversals <= '0;
                        first_decision <= 1'b1;
                        gear <= gear + 2'd1;
                        if (gear == 2'd2)
                            state <= TRACK;
                    end
                end

                // a code at an end hops one band towards it and trims again
                TRACK:
                    if (at_end) begin
                        cp_on <= 1'b0;
                        if (force_band || (integral_code == 8'd255 && band == 4'd0) || (integral_code == 8'd0 && band == 4'd15)) begin
                            cal_fail <= 1'b1;
                            state <= FAILED;
                        end else begin
                            band <= integral_code == 8'd255 ? band - 4'd1 : band + 4'd1;
                            trim_start <= 1'b1;
                            state <= TRIM;
                        end
                    end else if (stopped) begin
                        cp_on <= 1'b0;
                        state <= WAIT_DIVIDER;
                    end

                // a search over a stopped divider reads empty windows and keeps a wrong band, so the
                // ring must run again before the search starts over
                WAIT_DIVIDER:
                    if (!stopped) begin
                        cycles <= '0;
                        state <= STARTUP;
                    end

                WAIT_REFERENCE:
                    if (!reference_lost) begin
                        cycles <= '0;
                        fresh <= 1'b0;
                        state <= resume ? SETTLE : STARTUP;
                    end

                FAILED:
                    cp_on <= 1'b0;

                default:
                    state <= IDLE;
            endcase
        end

endmodule
