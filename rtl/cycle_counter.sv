`timescale 1ps/1ps

module cycle_counter (
    input  logic       div8,
    input  logic       clear_n,
    input  logic       gate,
    output logic [9:0] count
);

    logic counter_reset_n;
    logic counting;

    // clear is asserted from the ref_clk domain at once and released on div8, so a stopped
    // ring still reads zero
    reset_sync clear_release (
        .clk(div8),
        .reset_n(clear_n),
        .reset_sync_n(counter_reset_n)
    );

    synchroniser gate_sync (
        .clk(div8),
        .reset_n(counter_reset_n),
        .d(gate),
        .q(counting)
    );

    always_ff @(posedge div8 or negedge counter_reset_n)
        if (!counter_reset_n)
            count <= '0;
        else if (counting && count != 10'h3ff)
            count <= count + 10'd1;

endmodule
