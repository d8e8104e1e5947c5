`timescale 1ps/1ps

module count_window (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic       long_window,
    input  logic [9:0] counter,
    output logic       counter_clear_n,
    output logic       gate,
    output logic       done,
    output logic [9:0] count
);

    typedef enum logic [1:0] {IDLE, ARM, OPEN, DRAIN} phase_t;

    phase_t phase;
    logic [6:0] cycles;
    logic [6:0] last_cycle;

    // the div8 side sees clear and gate through two of its own flops, so the counter is
    // armed for four cycles and read four cycles after the gate closes
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            cycles <= '0;
            last_cycle <= 7'd31;
            counter_clear_n <= 1'b0;
            gate <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                phase <= IDLE;
                gate <= 1'b0;
                counter_clear_n <= 1'b1;
            end else case (phase)
                IDLE:
                    if (start) begin
                        counter_clear_n <= 1'b0;
                        last_cycle <= long_window ? 7'd127 : 7'd31;
                        cycles <= '0;
                        phase <= ARM;
                    end
                ARM: begin
                    counter_clear_n <= 1'b1;
                    cycles <= cycles + 7'd1;
                    if (cycles == 7'd3) begin
                        gate <= 1'b1;
                        cycles <= '0;
                        phase <= OPEN;
                    end
                end
                OPEN: begin
                    cycles <= cycles + 7'd1;
                    if (cycles == last_cycle) begin
                        gate <= 1'b0;
                        cycles <= '0;
                        phase <= DRAIN;
                    end
                end
                DRAIN: begin
                    cycles <= cycles + 7'd1;
                    if (cycles == 7'd3) begin
                        count <= counter;
                        done <= 1'b1;
                        phase <= IDLE;
                    end
                end
            endcase
        end

endmodule
