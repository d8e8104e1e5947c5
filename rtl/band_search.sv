`timescale 1ps/1ps

module band_search (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       measure_done,
    input  logic [9:0] measure_count,
    output logic       measure_start,
    output logic [3:0] band,
    output logic       done
);

    localparam logic [9:0] TARGET = 10'd64;

    typedef enum logic [2:0] {IDLE, TRIAL, TRIAL_WAIT, FINAL, FINAL_WAIT, CHOOSE} state_t;

    state_t state;
    logic [3:0] result;
    logic [1:0] index;
    logic       kept_valid;
    logic [9:0] kept_count;
    logic       neighbour_valid;
    logic [9:0] neighbour_count;
    logic [9:0] kept_distance;
    logic [9:0] neighbour_distance;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return count >= TARGET ? count - TARGET : TARGET - count;
    endfunction

    assign kept_distance = distance(kept_count);
    assign neighbour_distance = distance(neighbour_count);

    // band 0 is the fastest, so a trial bit is kept while the count still reaches the target
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            result <= '0;
            index <= 2'd3;
            kept_valid <= 1'b0;
            kept_count <= '0;
            neighbour_valid <= 1'b0;
            neighbour_count <= '0;
            band <= 4'd8;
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
                        result <= '0;
                        index <= 2'd3;
                        kept_valid <= 1'b0;
                        neighbour_valid <= 1'b0;
                        band <= 4'd8;
                        state <= TRIAL;
                    end

                TRIAL: begin
                    measure_start <= 1'b1;
                    state <= TRIAL_WAIT;
                end

                TRIAL_WAIT:
                    if (measure_done) begin
                        if (measure_count >= TARGET) begin
                            result <= band;
                            kept_valid <= 1'b1;
                            kept_count <= measure_count;
                        end else if (index == 2'd0) begin
                            neighbour_valid <= 1'b1;
                            neighbour_count <= measure_count;
                        end
                        if (index == 2'd0)
                            state <= FINAL;
                        else begin
                            index <= index - 2'd1;
                            band <= (measure_count >= TARGET ? band : result) | (4'd1 << (index - 2'd1));
                            state <= TRIAL;
                        end
                    end

                // nearest count of the result and the next slower band
                FINAL:
                    if (!kept_valid) begin
                        band <= 4'd0;
                        measure_start <= 1'b1;
                        state <= FINAL_WAIT;
                    end else if (!neighbour_valid && result != 4'd15) begin
                        band <= result + 4'd1;
                        measure_start <= 1'b1;
                        state <= FINAL_WAIT;
                    end else
                        state <= CHOOSE;

                FINAL_WAIT:
                    if (measure_done) begin
                        if (!kept_valid) begin
                            kept_valid <= 1'b1;
                            kept_count <= measure_count;
                        end else begin
                            neighbour_valid <= 1'b1;
                            neighbour_count <= measure_count;
                        end
                        state <= CHOOSE;
                    end

                CHOOSE: begin
                    band <= neighbour_valid && neighbour_distance < kept_distance ? result + 4'd1 : result;
                    done <= 1'b1;
                    state <= IDLE;
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
