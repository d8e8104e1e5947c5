`timescale 1ps/1ps

module reference_watchdog (
    input  logic       div16,
    input  logic       reset_n,
    input  logic [3:0] ref_gray,
    input  logic       acknowledge,
    output logic [3:0] edges_gray,
    output logic       lost
);

    logic       div16_reset_n;
    logic [3:0] ref_seen;
    logic [3:0] ref_last;
    logic       acknowledge_seen;
    logic [2:0] idle_cycles;
    logic [3:0] edges;
    logic [3:0] edges_next;

    reset_sync div16_reset (
        .clk(div16),
        .reset_n(reset_n),
        .reset_sync_n(div16_reset_n)
    );

    // a gray count rather than a toggle, because a toggle sampled by a slower div16 can alias
    synchroniser #(.WIDTH(4)) ref_sync (
        .clk(div16),
        .reset_n(div16_reset_n),
        .d(ref_gray),
        .q(ref_seen)
    );

    synchroniser acknowledge_sync (
        .clk(div16),
        .reset_n(div16_reset_n),
        .d(acknowledge),
        .q(acknowledge_seen)
    );

    // divided edges, gray coded for the ref_clk side
    assign edges_next = edges + 4'd1;

    always_ff @(posedge div16 or negedge div16_reset_n)
        if (!div16_reset_n) begin
            edges <= '0;
            edges_gray <= '0;
        end else begin
            edges <= edges_next;
            edges_gray <= edges_next ^ (edges_next >> 1);
        end

    // lost is held until the ref_clk side has seen it and the reference runs again
    always_ff @(posedge div16 or negedge div16_reset_n)
        if (!div16_reset_n) begin
            ref_last <= '0;
            idle_cycles <= '0;
            lost <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            if (ref_seen != ref_last)
                idle_cycles <= '0;
            else if (idle_cycles != 3'd4)
                idle_cycles <= idle_cycles + 3'd1;

            if (idle_cycles == 3'd4 || (idle_cycles == 3'd3 && ref_seen == ref_last))
                lost <= 1'b1;
            else if (acknowledge_seen && idle_cycles == 3'd0)
                lost <= 1'b0;
        end

endmodule
