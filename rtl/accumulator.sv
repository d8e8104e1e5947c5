`timescale 1ps/1ps

module accumulator #(
    parameter logic [19:0] RESET_VALUE = 20'h80000,
    parameter logic [11:0] RESET_RESIDUE = 12'h000
) (
    input  logic        ref_clk,
    input  logic        reset_n,
    input  logic        hold,
    input  logic [2:0]  gear,
    input  logic        late,
    input  logic        load,
    input  logic [19:0] load_value,
    input  logic [11:0] load_residue,
    output logic [7:0]  code,
    output logic [19:0] value,
    output logic [11:0] residue
);

    localparam logic [20:0] RESET_SUM = {1'b0, RESET_VALUE} + {9'd0, RESET_RESIDUE};
    localparam logic [7:0] RESET_CODE = RESET_SUM[20] ? 8'd255 : RESET_SUM[19:12];

    logic [19:0] step;
    logic [20:0] raised;
    logic [20:0] lowered;
    logic [19:0] raised_value;
    logic [19:0] lowered_value;
    logic [19:0] next_value;
    logic [11:0] feedback;
    logic [20:0] sum;

    // step per decision in units of 2^-12 code LSB
    always_comb begin
        case (gear)
            3'd0:    step = 20'd2048;
            3'd1:    step = 20'd256;
            3'd2:    step = 20'd32;
            3'd3:    step = 20'd4;
            3'd4:    step = 20'd2;
            default: step = 20'd1;
        endcase
    end

    // saturating update
    assign raised = {1'b0, value} + {1'b0, step};
    assign lowered = {1'b0, value} - {1'b0, step};
    assign raised_value = raised[20] ? 20'hfffff : raised[19:0];
    assign lowered_value = lowered[20] ? 20'h00000 : lowered[19:0];

    always_comb begin
        if (load) begin
            next_value = load_value;
            feedback = load_residue;
        end else begin
            feedback = residue;
            if (hold)
                next_value = value;
            else if (late)
                next_value = raised_value;
            else
                next_value = lowered_value;
        end
    end

    // error-feedback truncation to the dac code
    assign sum = {1'b0, next_value} + {9'd0, feedback};

    // the decision from the sense amplifier is taken half a cycle after it resolves
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            value <= RESET_VALUE;
            residue <= RESET_SUM[11:0];
            code <= RESET_CODE;
        end else begin
            value <= next_value;
            residue <= sum[11:0];
            code <= sum[20] ? 8'd255 : sum[19:12];
        end
    end

endmodule
