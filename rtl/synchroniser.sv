`timescale 1ps/1ps

module synchroniser #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    generate
        if (FALLING) begin : falling
            always_ff @(negedge clk or negedge reset_n)
                if (!reset_n) begin
                    meta <= '0;
                    q <= '0;
                end else begin
                    meta <= d;
                    q <= meta;
                end
        end else begin : rising
            always_ff @(posedge clk or negedge reset_n)
                if (!reset_n) begin
                    meta <= '0;
                    q <= '0;
                end else begin
                    meta <= d;
                    q <= meta;
                end
        end
    endgenerate

endmodule
