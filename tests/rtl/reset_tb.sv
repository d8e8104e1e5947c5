`timescale 1ps/1ps

module reset_tb;

    logic       ref_clk;
    logic       reset_n;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_write;
    logic       late;
    logic       div8;
    logic       div16;
    logic [7:0] reg_rdata;
    logic       lock;
    logic [3:0] band;
    logic [7:0] code;
    logic [2:0] pump;
    logic       cp_on;
    logic       pd;

    logic [25:0] outputs;
    logic [25:0] unknown;
    int seed = 1;

    eldring_logic dut (.*);

    assign outputs = {reg_rdata, lock, band, code, pump, cp_on, pd};

    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    initial begin
        unknown = '0;

        // reset with every other input unknown, clocks included
        {ref_clk, reg_addr, reg_wdata, reg_write, late, div8, div16} = 'x;
        reset_n = 1'b1;
        #1000 reset_n = 1'b0;
        #1000 sample();

        // reset held while the inputs toggle at random
        for (int cycle = 0; cycle < 8; cycle++) begin
            {reg_addr, reg_wdata, reg_write, late, div8, div16} = $random(seed);
            ref_clk = 1'b0;
            #2000 sample();
            ref_clk = 1'b1;
            #2000 sample();
        end

        // release, with random inputs and no register write
        reset_n = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            {reg_addr, reg_wdata, late, div8, div16} = $random(seed);
            reg_write = 1'b0;
            ref_clk = 1'b0;
            #1000 div8 = ~div8;
            #1000 sample();
            ref_clk = 1'b1;
            #1000 div16 = ~div16;
            #1000 sample();
        end

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
