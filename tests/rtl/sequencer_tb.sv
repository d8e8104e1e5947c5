`timescale 1ps/1ps

module sequencer_tb;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       decision = 1'b1;
    logic       stopped = 1'b0;
    logic       trim_done = 1'b0;
    logic [7:0] trim_start_code = 8'd128;
    logic [3:0] state;
    logic       search_start;
    logic       trim_start;
    logic       cancel;
    logic [3:0] band;
    logic [2:0] pump;
    logic       cp_on;
    logic       load;
    logic [7:0] load_code;
    logic       hold;
    logic [1:0] gear;
    logic       searching;
    logic       watching;
    logic       tracking;
    logic       cal_fail;

    localparam logic [3:0] SETTLE = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] TRACK = 4'd6;
    localparam logic [3:0] WAIT_DIVIDER = 4'd9;

    logic [7:0] start_codes [0:5] = '{8'd128, 8'd200, 8'd223, 8'd224, 8'd243, 8'd255};

    always #2000 ref_clk = ~ref_clk;

    // forced band, so the trim follows start-up
    sequencer dut (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .mode(2'd0),
        .force_band(1'b1),
        .forced_band(4'd7),
        .decision(decision),
        .integral_code(8'd128),
        .stopped(stopped),
        .reference_lost(1'b0),
        .search_done(1'b0),
        .search_band(4'd0),
        .trim_done(trim_done),
        .trim_out_of_range(1'b0),
        .trim_pump(3'd4),
        .trim_start_code(trim_start_code),
        .trim_code(8'd16),
        .state(state),
        .search_start(search_start),
        .trim_start(trim_start),
        .cancel(cancel),
        .band(band),
        .pump(pump),
        .cp_on(cp_on),
        .load(load),
        .load_code(load_code),
        .hold(hold),
        .gear(gear),
        .searching(searching),
        .watching(watching),
        .tracking(tracking),
        .cal_fail(cal_fail)
    );

    initial begin
        int settle;
        int first_gear;
        int decisions [0:3];
        int limit;

        // a steady decision runs every gear out, an alternating one ends it on reversals
        for (int alternate = 0; alternate < 2; alternate++) foreach (start_codes[index]) begin
            reset_n = 1'b0;
            decision = 1'b1;
            trim_start_code = start_codes[index];
            repeat (2) @(posedge ref_clk);
            #100 reset_n = 1'b1;

            // trim answers a few cycles after it starts
            do @(posedge ref_clk); while (!trim_start);
            repeat (4) @(posedge ref_clk);
            #100 trim_done = 1'b1;
            @(posedge ref_clk);
            #100 trim_done = 1'b0;

            settle = 0;
            first_gear = -1;
            decisions = '{0, 0, 0, 0};
            limit = 0;
            while (state != TRACK && limit < 2000) begin
                if (state == SETTLE)
                    settle++;
                if (state == ACQUIRE) begin
                    if (first_gear < 0)
                        first_gear = gear;
                    decisions[gear]++;
                end
                @(posedge ref_clk);
                #100;
                limit++;
                if (alternate)
                    decision = !decision;
            end
            $display("schedule %0s start %0d settle %0d gear %0d decisions %0d %0d %0d state %0d",
                     alternate ? "alternating" : "steady", start_codes[index], settle, first_gear, decisions[0], decisions[1], decisions[2], state);
        end
        // the divider stops in tracking: the sequencer waits with the pump off until it runs again
        begin
            int waited;
            int wrong;
            waited = 0;
            wrong = 0;
            #100 stopped = 1'b1;
            @(posedge ref_clk);
            repeat (40) begin
                #100;
                waited++;
                wrong += state != WAIT_DIVIDER || !watching || cp_on || tracking;
                @(posedge ref_clk);
            end
            #100 stopped = 1'b0;
            @(posedge ref_clk);
            @(posedge ref_clk);
            #100;
            $display("divider stop waited %0d wrong %0d then state %0d", waited, wrong, state);
        end
        $display("sequencer_tb done");
        $finish;
    end

endmodule
