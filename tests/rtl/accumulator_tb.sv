`timescale 1ps/1ps

module accumulator_tb;

    logic        ref_clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        hold = 1'b0;
    logic [2:0]  gear = 3'd0;
    logic        late = 1'b0;
    logic        load = 1'b0;
    logic [19:0] load_value = '0;
    logic [11:0] load_residue = '0;
    logic [7:0]  code;
    logic [19:0] value;
    logic [11:0] residue;

    int errors = 0;

    accumulator dut (.*);

    always #2000 ref_clk = ~ref_clk;

    task automatic check(input string what, input longint got, input longint want);
        if (got !== want) begin
            $display("FAIL %s: got %0d, want %0d", what, got, want);
            errors++;
        end
    endtask

    // one decision, applied after the rising edge and taken on the falling edge
    task automatic decide(input logic decision);
        @(posedge ref_clk);
        #100 late = decision;
        @(negedge ref_clk);
        #100;
    endtask

    task automatic preset(input logic [19:0] preset_value, input logic [11:0] preset_residue);
        @(posedge ref_clk);
        #100 load = 1'b1;
        load_value = preset_value;
        load_residue = preset_residue;
        @(negedge ref_clk);
        #100 load = 1'b0;
    endtask

    longint expected;
    longint total;
    logic [19:0] held;
    int steps [0:5] = '{2048, 256, 32, 4, 2, 1};

    initial begin
        // reset to mid code
        #100 reset_n = 1'b0;
        #400;
        check("reset value", value, 20'h80000);
        check("reset code", code, 128);
        reset_n = 1'b1;

        // step size of every gear, both signs
        for (int g = 0; g < 6; g++) begin
            gear = 3'(g);
            preset(20'd409600, 12'd0);
            decide(1'b1);
            check($sformatf("gear %0d raise", g), value, 409600 + steps[g]);
            decide(1'b0);
            decide(1'b0);
            check($sformatf("gear %0d lower", g), value, 409600 - steps[g]);
        end

        // late raises the code
        gear = 3'd1;
        preset(20'd409600, 12'd0);
        repeat (64) decide(1'b1);
        check("code after 64 late decisions", code, 104);
        repeat (128) decide(1'b0);
        check("code after 128 early decisions", code, 96);

        // saturation at the top
        gear = 3'd0;
        preset(20'hfff00, 12'd0);
        repeat (4) begin
            decide(1'b1);
            check("top code", code, 255);
        end
        check("top value", value, 20'hfffff);
        decide(1'b0);
        check("leaving the top", value, 20'hfffff - 2048);

        // saturation at the bottom
        preset(20'd100, 12'd0);
        repeat (4) begin
            decide(1'b0);
            check("bottom code", code, 0);
        end
        check("bottom value", value, 0);
        decide(1'b1);
        check("leaving the bottom", value, 2048);

        // hold freezes the accumulator
        preset(20'd300000, 12'd0);
        hold = 1'b1;
        repeat (8) decide(1'b1);
        repeat (3) decide(1'b0);
        check("hold", value, 300000);

        // truncated code averages to the held value
        foreach (steps[i]) begin
            held = 20'(1000 + 254321 * i);
            preset(held, 12'd1234);
            total = code;
            repeat (4095) begin
                decide(1'b0);
                total += code;
            end
            check($sformatf("average of 4096 codes at %0d", held), total, held);
        end
        hold = 1'b0;

        // load takes the residue as well
        preset(20'h12fff, 12'h001);
        check("load with residue", code, 8'h13);
        check("residue after load", residue, 0);

        // asynchronous reset
        @(posedge ref_clk);
        #500 reset_n = 1'b0;
        #10;
        check("asynchronous reset", value, 20'h80000);
        reset_n = 1'b1;

        $display("accumulator_tb: %0d errors", errors);
        $finish;
    end

endmodule
