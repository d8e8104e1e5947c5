`timescale 1ps/1ps

module calibration_tb;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       search_start = 1'b0;
    logic       trim_start = 1'b0;
    logic       measure_done = 1'b0;
    logic [9:0] measure_count = '0;
    logic       search_measure;
    logic       trim_measure;
    logic [3:0] band;
    logic       search_done;
    logic [7:0] code;
    logic [2:0] pump;
    logic [7:0] start_code;
    logic       out_of_range;
    logic       trim_done;

    logic [9:0] band_counts [0:15];
    logic [9:0] sequence_counts [0:4];
    logic [3:0] measured_bands [0:4];
    logic [9:0] trim_counts [0:1];
    logic searching = 1'b0;
    logic by_sequence = 1'b0;
    int taken = 0;
    int seed = 7;

    always #2000 ref_clk = ~ref_clk;

    band_search search (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .start(search_start),
        .cancel(1'b0),
        .measure_done(measure_done),
        .measure_count(measure_count),
        .measure_start(search_measure),
        .band(band),
        .done(search_done)
    );

    gain_trim #(.TRIM_CENTRE(56)) trim (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .start(trim_start),
        .cancel(1'b0),
        .measure_done(measure_done),
        .measure_count(measure_count),
        .measure_start(trim_measure),
        .code(code),
        .pump(pump),
        .start_code(start_code),
        .out_of_range(out_of_range),
        .done(trim_done)
    );

    // a measurement answers three cycles after it starts, with the count of the band or code in force,
    // or with the next count of a sequence whatever the band
    always @(posedge ref_clk) begin
        measure_done <= 1'b0;
        if (search_measure || trim_measure) begin
            repeat (3) @(posedge ref_clk);
            if (searching && by_sequence) begin
                measured_bands[taken] = band;
                measure_count <= sequence_counts[taken];
                taken = taken + 1;
            end else
                measure_count <= searching ? band_counts[band] : trim_counts[code == 8'd240];
            measure_done <= 1'b1;
        end
    end

    task automatic run_search();
        searching = 1'b1;
        @(negedge ref_clk) search_start = 1'b1;
        @(negedge ref_clk) search_start = 1'b0;
        wait (search_done);
        @(negedge ref_clk);
        $write("search");
        for (int b = 0; b < 16; b++)
            $write(" %0d", band_counts[b]);
        $display(" band %0d", band);
        searching = 1'b0;
    endtask

    // the search ends between bands result and result + 1 with the counts kept and neighbour there
    task automatic run_pair(input int kept, input int neighbour, input int result);
        for (int b = 0; b < 16; b++)
            if (b <= result)
                band_counts[b] = 10'(kept + 5 * (result - b));
            else if (neighbour > 3 * (b - result - 1))
                band_counts[b] = 10'(neighbour - 3 * (b - result - 1));
            else
                band_counts[b] = 10'd0;
        run_search();
    endtask

    task automatic run_sequence();
        by_sequence = 1'b1;
        taken = 0;
        for (int k = 0; k < 5; k++)
            sequence_counts[k] = 10'(56 + $unsigned($random(seed)) % 17);
        searching = 1'b1;
        @(negedge ref_clk) search_start = 1'b1;
        @(negedge ref_clk) search_start = 1'b0;
        wait (search_done);
        @(negedge ref_clk);
        $write("sequence");
        for (int k = 0; k < taken; k++)
            $write(" %0d:%0d", measured_bands[k], sequence_counts[k]);
        $display(" band %0d", band);
        searching = 1'b0;
        by_sequence = 1'b0;
    endtask

    task automatic run_trim(input int low, input int high);
        trim_counts[0] = 10'(low);
        trim_counts[1] = 10'(high);
        @(negedge ref_clk) trim_start = 1'b1;
        @(negedge ref_clk) trim_start = 1'b0;
        wait (trim_done);
        @(negedge ref_clk);
        $display("trim %0d %0d pump %0d start %0d out %0d", low, high, pump, start_code, out_of_range);
    endtask

    initial begin
        #5000 reset_n = 1'b1;

        // falling counts over the bands, from all above 64 to all below
        for (int trial = 0; trial < 40; trial++) begin
            int top;
            top = 30 + $unsigned($random(seed)) % 150;
            for (int b = 0; b < 16; b++) begin
                band_counts[b] = 10'(top);
                top = top - 1 - $unsigned($random(seed)) % 12;
                if (top < 1)
                    top = 1;
            end
            run_search();
        end

        // ties, unequal distances either way, and the ends of the bands
        run_pair(67, 61, 2);
        run_pair(66, 61, 2);
        run_pair(67, 62, 2);
        run_pair(64, 63, 7);
        run_pair(65, 63, 7);
        run_pair(66, 63, 7);
        run_pair(70, 58, 0);
        run_pair(69, 58, 0);
        run_pair(71, 58, 0);
        run_pair(68, 60, 14);
        run_pair(69, 60, 14);
        run_pair(64, 0, 15);
        run_pair(80, 63, 15);
        run_pair(0, 62, -1);
        run_pair(0, 60, -1);

        // every window read on its own, so a band measured twice can read differently
        for (int trial = 0; trial < 200; trial++)
            run_sequence();

        // trim counts around the target and at the edges of the pump range
        for (int trial = 0; trial < 60; trial++) begin
            int low;
            int difference;
            low = 160 + $unsigned($random(seed)) % 120;
            difference = 25 + $unsigned($random(seed)) % 70;
            run_trim(low, low + difference);
        end

        // wide spread of count pairs, well past both ends of the dac and of the pump range
        for (int trial = 0; trial < 400; trial++) begin
            int low;
            int difference;
            low = 100 + $unsigned($random(seed)) % 320;
            difference = 1 + $unsigned($random(seed)) % 160;
            run_trim(low, low + difference);
        end

        // start codes at the ends of the dac and on exact halves
        run_trim(259, 295);
        run_trim(259, 297);
        run_trim(180, 252);
        run_trim(163, 251);
        run_trim(240, 272);
        run_trim(262, 326);
        run_trim(1023, 1023);
        run_trim(0, 1023);
        run_trim(256, 312);
        run_trim(200, 256);
        run_trim(256 - 17, 256 + 40);
        run_trim(260, 300);
        run_trim(230, 230 + 88);
        run_trim(230, 230 + 89);
        run_trim(230, 230 + 36);
        run_trim(230, 230 + 35);
        run_trim(300, 290);
        $display("calibration_tb done");
        $finish;
    end

endmodule
