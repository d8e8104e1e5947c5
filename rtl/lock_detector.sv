`timescale 1ps/1ps

module lock_detector (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       watching,
    input  logic       enable,
    input  logic       decision,
    input  logic [3:0] edges_gray,
    output logic       lock,
    output logic       slip,
    output logic       stopped
);

    logic [3:0] gray_seen;
    logic [3:0] edges_seen;
    logic [3:0] edges_last;
    logic [3:0] edges_new;
    logic [5:0] window;
    logic [6:0] late_count;
    logic [9:0] edge_count;
    logic [6:0] late_total;
    logic signed [2:0] offset;
    logic [2:0] quiet;
    logic       balanced;
    logic       last_decision;
    logic [9:0] run;
    logic       one_sided;
    logic       recovering;

    // sampled on the falling edge, half a period from the divided edge in lock, so the count
    // of divided edges in a locked loop is exactly one a cycle
    synchroniser #(.WIDTH(4), .FALLING(1'b1)) gray_sync (
        .clk(ref_clk),
        .reset_n(reset_n),
        .d(edges_gray),
        .q(gray_seen)
    );

    assign edges_seen = gray_seen ^ (gray_seen >> 1) ^ (gray_seen >> 2) ^ (gray_seen >> 3);

    assign edges_new = edges_seen - edges_last;
    assign late_total = late_count + 7'(decision);
    assign balanced = late_total >= 7'd16 && late_total <= 7'd48;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)
            edges_last <= '0;
        else
            edges_last <= edges_seen;

    // slip: in acquisition the running difference of divided and reference edges reaches two,
    // in tracking any period without exactly one divided edge
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            offset <= '0;
            quiet <= '0;
            slip <= 1'b0;
            stopped <= 1'b0;
        end else if (!watching) begin
            offset <= '0;
            quiet <= '0;
            slip <= 1'b0;
            stopped <= 1'b0;
        end else begin
            slip <= 1'b0;
            if (enable) begin
                slip <= edges_new != 4'd1;
                offset <= '0;
            end else if (edges_new > 4'd2 || (edges_new == 4'd2 && offset == 3'sd1) || (edges_new == 4'd0 && offset == -3'sd1)) begin
                slip <= 1'b1;
                offset <= '0;
            end else
                offset <= offset + $signed({1'b0, edges_new[1:0]}) - 3'sd1;

            if (edges_new != 4'd0)
                quiet <= '0;
            else if (quiet != 3'd4)
                quiet <= quiet + 3'd1;
            stopped <= quiet == 3'd4;
        end

    // same-sign run, saturating at 512 decisions
    assign one_sided = run[9];

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            last_decision <= 1'b0;
            run <= '0;
        end else if (!enable) begin
            last_decision <= decision;
            run <= '0;
        end else begin
            last_decision <= decision;
            if (run == 10'd0 || decision != last_decision)
                run <= 10'd1;
            else if (!one_sided)
                run <= run + 10'd1;
        end

    // lock window of 64 tracking cycles, started again on a slip and while a run lasts. After either
    // fault a window can balance while a reference transient still holds the error far from zero, so
    // the first balanced window is spent on the recovery and lock rises at the end of the next.
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            window <= '0;
            late_count <= '0;
            edge_count <= '0;
            lock <= 1'b0;
            recovering <= 1'b0;
        end else if (!enable) begin
            window <= '0;
            late_count <= '0;
            edge_count <= '0;
            lock <= 1'b0;
            recovering <= 1'b0;
        end else if (slip || one_sided) begin
            window <= '0;
            late_count <= '0;
            edge_count <= '0;
            lock <= 1'b0;
            recovering <= 1'b1;
        end else begin
            window <= window + 6'd1;
            if (window == 6'd63) begin
                if (balanced && edge_count + 10'(edges_new) == 10'd64) begin
                    lock <= !recovering;
                    recovering <= 1'b0;
                end
                late_count <= '0;
                edge_count <= '0;
            end else begin
                late_count <= late_total;
                if (edge_count < 10'd512)
                    edge_count <= edge_count + 10'(edges_new);
            end
        end

endmodule
