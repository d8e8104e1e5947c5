`timescale 1ps/1ps

module lock_detector_tb;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       watching = 1'b0;
    logic       enable = 1'b0;
    logic       decision = 1'b0;
    logic [3:0] edges_gray = '0;
    logic [3:0] edges = '0;
    logic       lock;
    logic       slip;
    logic       stopped;

    int cycle = 0;
    int slips = 0;

    always #2000 ref_clk = ~ref_clk;

    lock_detector dut (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .watching(watching),
        .enable(enable),
        .decision(decision),
        .edges_gray(edges_gray),
        .lock(lock),
        .slip(slip),
        .stopped(stopped)
    );

    always @(posedge ref_clk) begin
        cycle <= cycle + 1;
        if (slip)
            slips <= slips + 1;
    end

    // count divided edges in gray code, as the watchdog hands them over
    task automatic divided_edges(input int count);
        for (int index = 0; index < count; index++) begin
            edges = edges + 4'd1;
            edges_gray = edges ^ (edges >> 1);
            #300;
        end
    endtask

    // one reference period, its divided edges and decision just after the rising edge
    task automatic period(input int count, input logic late);
        @(posedge ref_clk);
        #100;
        divided_edges(count);
        decision = late;
    endtask

    task automatic start(input logic track);
        reset_n = 1'b0;
        watching = 1'b0;
        enable = 1'b0;
        repeat (2) @(posedge ref_clk);
        #100 reset_n = 1'b1;
        repeat (4) period(1, 1'b0);
        watching = 1'b1;
        enable = track;
    endtask

    // periods until lock rises with balanced decisions and one edge a period, or -1
    task automatic until_lock(output int periods, input int limit);
        periods = -1;
        for (int index = 0; index < limit; index++) begin
            period(1, index[0]);
            if (lock) begin
                periods = index;
                break;
            end
        end
    endtask

    // periods with lock low out of count
    task automatic low_periods(output int low, input int count, input int late_every);
        low = 0;
        for (int index = 0; index < count; index++) begin
            period(1, late_every > 0 ? (index % late_every != 0) : index[0]);
            low += !lock;
        end
    endtask

    // balanced periods after a fault: when lock fell (counted from the fault's first period) and how
    // long it stayed low, or -1
    task automatic recovery(inout int fell, output int relock, input int elapsed);
        relock = -1;
        for (int index = 0; index < 200; index++) begin
            period(1, index[0]);
            if (fell < 0 && !lock)
                fell = elapsed + index;
            if (fell >= 0 && relock < 0 && lock)
                relock = elapsed + index - fell;
        end
    endtask

    task automatic run_of(output int fell, output int relock, input int count, input logic late);
        fell = -1;
        for (int index = 0; index < count; index++) begin
            period(1, late);
            if (fell < 0 && !lock)
                fell = index;
        end
        period(1, !late);
        recovery(fell, relock, count + 1);
    endtask

    // an unmatched period, then a one-sided recovery of the given length
    task automatic unmatched(output int fell, output int relock, input int count, input int late);
        fell = -1;
        period(count, 1'b1);
        for (int index = 0; index < late; index++) begin
            period(1, 1'b1);
            if (fell < 0 && !lock)
                fell = index + 1;
        end
        recovery(fell, relock, late + 1);
    endtask

    initial begin
        int periods;
        int low;
        int fell;
        int relock;
        int counted;

        // acquisition never raises lock
        start(1'b0);
        low_periods(low, 300, 0);
        $display("acquisition low %0d of 300", low);

        // tracking with balanced decisions
        start(1'b1);
        until_lock(periods, 300);
        $display("balanced lock %0d", periods);

        // windows of 60 late in 64 keep lock, as a healthy loop at ss makes them
        low_periods(low, 2048, 16);
        $display("one-sided windows low %0d of 2048", low);

        // unmatched divided edges, with recoveries that leave the first window balanced or not
        for (int count = 0; count <= 3; count += 2) begin
            start(1'b1);
            until_lock(periods, 300);
            unmatched(fell, relock, count, 0);
            $display("edges %0d fell %0d relock %0d", count, fell, relock);
        end
        for (int late = 30; late <= 40; late += 10) begin
            start(1'b1);
            until_lock(periods, 300);
            unmatched(fell, relock, 0, late);
            $display("recovery %0d fell %0d relock %0d", late, fell, relock);
        end

        // same-sign runs of 511 keep lock, of 512 drop it
        for (int late = 0; late < 2; late++) begin
            start(1'b1);
            until_lock(periods, 300);
            period(1, !late[0]);
            run_of(fell, relock, 511, late[0]);
            $display("run 511 late %0d fell %0d", late, fell);
            run_of(fell, relock, 512, late[0]);
            $display("run 512 late %0d fell %0d relock %0d", late, fell, relock);
        end

        // a window outside 16 to 48 late does not raise lock
        for (int late = 15; late <= 49; late += 34) begin
            start(1'b1);
            low = 0;
            for (int index = 0; index < 256; index++) begin
                period(1, index % 64 < late);
                low += !lock;
            end
            $display("windows late %0d low %0d of 256", late, low);
        end

        // in acquisition the running difference reaches two counted a slip
        start(1'b0);
        repeat (8) period(1, 1'b0);
        counted = slips;
        period(0, 1'b0);
        repeat (4) period(1, 1'b0);
        $display("acquisition one missed slips %0d", slips - counted);
        counted = slips;
        period(0, 1'b0);
        repeat (4) period(1, 1'b0);
        $display("acquisition two missed slips %0d", slips - counted);

        $display("lock_detector_tb done");
        $finish;
    end

endmodule
