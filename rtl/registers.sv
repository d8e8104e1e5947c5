`timescale 1ps/1ps

// address  write                               read
// 0        mode[1:0], force band[2], pump[3]    the same
// 1        forced band, above 15 held at 15     band in use
// 2        forced pump, above 7 held at 7       pump in use
// 3        -                                    integral code
// 4, 5     -                                    last div8 count, bits 7:0 and 9:8
// 6        -                                    cal_fail, lock, reference lost, 0, state[3:0]
// modes: 0 run, 1 hold (integral code frozen), 2 power-down; 3 is taken as 2
// a write in the first two ref_clk cycles after reset_n rises is lost in the reset synchroniser
module registers (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic [3:0] band,
    input  logic [2:0] pump,
    input  logic [7:0] code,
    input  logic [9:0] count,
    input  logic       cal_fail,
    input  logic       lock,
    input  logic       reference_lost,
    input  logic [3:0] state,
    output logic [1:0] mode,
    output logic       force_band,
    output logic       force_pump,
    output logic [3:0] forced_band,
    output logic [2:0] forced_pump
);

    localparam logic [1:0] POWER_DOWN = 2'd2;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            mode <= '0;
            force_band <= 1'b0;
            force_pump <= 1'b0;
            forced_band <= 4'd8;
            forced_pump <= 3'd4;
        end else if (reg_write)
            case (reg_addr)
                3'd0: begin
                    mode <= reg_wdata[1:0] > POWER_DOWN ? POWER_DOWN : reg_wdata[1:0];
                    force_band <= reg_wdata[2];
                    force_pump <= reg_wdata[3];
                end
                3'd1: forced_band <= reg_wdata > 8'd15 ? 4'd15 : reg_wdata[3:0];
                3'd2: forced_pump <= reg_wdata > 8'd7 ? 3'd7 : reg_wdata[2:0];
                default: ;
            endcase

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                3'd0: reg_rdata <= {4'd0, force_pump, force_band, mode};
                3'd1: reg_rdata <= {4'd0, band};
                3'd2: reg_rdata <= {5'd0, pump};
                3'd3: reg_rdata <= code;
                3'd4: reg_rdata <= count[7:0];
                3'd5: reg_rdata <= {6'd0, count[9:8]};
                3'd6: reg_rdata <= {cal_fail, lock, reference_lost, 1'b0, state};
                default: reg_rdata <= '0;
            endcase

endmodule
