`timescale 1ps/1ps

module eldring_logic #(
    parameter int TRIM_CENTRE = 82
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       lock,
    input  logic       late,
    input  logic       div8,
    input  logic       div16,
    output logic [3:0] band,
    output logic [7:0] code,
    output logic [2:0] pump,
    output logic       cp_on,
    output logic       pd
);

    localparam logic [1:0] POWER_DOWN = 2'd2;

    logic       ref_reset_n;
    logic       decision;
    logic [3:0] ref_count;
    logic [3:0] ref_gray;
    logic       acknowledge;
    logic       reference_lost;
    logic       lost;
    logic [3:0] edges_gray;

    logic [1:0] mode;
    logic       force_band;
    logic       force_pump;
    logic [3:0] forced_band;
    logic [2:0] forced_pump;

    logic [3:0] state;
    logic       search_start;
    logic       trim_start;
    logic       cancel;
    logic [3:0] sequencer_band;
    logic [2:0] sequencer_pump;
    logic       load;
    logic [7:0] load_code;
    logic       hold;
    logic [2:0] gear;
    logic       searching;
    logic       watching;
    logic       tracking;
    logic       cal_fail;

    logic       search_measure;
    logic       search_done;
    logic [3:0] search_band;
    logic       trim_measure;
    logic       trim_done;
    logic       trim_out_of_range;
    logic [2:0] trim_pump;
    logic [7:0] trim_start_code;
    logic [7:0] trim_code;

    logic       counter_clear_n;
    logic       gate;
    logic       measure_done;
    logic [9:0] count;
    logic [9:0] counter;
    logic [9:0] counter_seen;

    logic       locked;
    logic       stopped;
    logic [19:0] integral;

    reset_sync ref_reset (
        .clk(ref_clk),
        .reset_n(reset_n),
        .reset_sync_n(ref_reset_n)
    );

    // decision on the falling edge, as the accumulator takes it
    always_ff @(negedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n)
            decision <= 1'b0;
        else
            decision <= late;

    // loss of reference
    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            ref_count <= '0;
            ref_gray <= '0;
            acknowledge <= 1'b0;
        end else begin
            ref_count <= ref_count + 4'd1;
            ref_gray <= (ref_count + 4'd1) ^ ((ref_count + 4'd1) >> 1);
            acknowledge <= reference_lost;
        end

    reference_watchdog watchdog (
        .div16(div16),
        .reset_n(reset_n),
        .ref_gray(ref_gray),
        .acknowledge(acknowledge),
        .edges_gray(edges_gray),
        .lost(lost)
    );

    synchroniser lost_sync (
        .clk(ref_clk),
        .reset_n(ref_reset_n),
        .d(lost),
        .q(reference_lost)
    );

    registers control (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .band(band),
        .pump(pump),
        .code(integral[19:12]),
        .count(count),
        .cal_fail(cal_fail),
        .lock(locked && tracking),
        .reference_lost(reference_lost),
        .state(state),
        .mode(mode),
        .force_band(force_band),
        .force_pump(force_pump),
        .forced_band(forced_band),
        .forced_pump(forced_pump)
    );

    sequencer control_sequence (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .mode(mode),
        .force_band(force_band),
        .forced_band(forced_band),
        .decision(decision),
        .integral_code(integral[19:12]),
        .stopped(stopped),
        .reference_lost(reference_lost),
        .search_done(search_done),
        .search_band(search_band),
        .trim_done(trim_done),
        .trim_out_of_range(trim_out_of_range),
        .trim_pump(trim_pump),
        .trim_start_code(trim_start_code),
        .trim_code(trim_code),
        .state(state),
        .search_start(search_start),
        .trim_start(trim_start),
        .cancel(cancel),
        .band(sequencer_band),
        .pump(sequencer_pump),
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

    band_search search (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .start(search_start),
        .cancel(cancel),
        .measure_done(measure_done),
        .measure_count(count),
        .measure_start(search_measure),
        .band(search_band),
        .done(search_done)
    );

    gain_trim #(.TRIM_CENTRE(TRIM_CENTRE)) trim (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .start(trim_start),
        .cancel(cancel),
        .measure_done(measure_done),
        .measure_count(count),
        .measure_start(trim_measure),
        .code(trim_code),
        .pump(trim_pump),
        .start_code(trim_start_code),
        .out_of_range(trim_out_of_range),
        .done(trim_done)
    );

    // div8 counter
    count_window window (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .start(search_measure || trim_measure),
        .cancel(cancel),
        .long_window(trim_measure),
        .counter(counter_seen),
        .counter_clear_n(counter_clear_n),
        .gate(gate),
        .done(measure_done),
        .count(count)
    );

    cycle_counter divided_cycles (
        .div8(div8),
        .clear_n(counter_clear_n),
        .gate(gate),
        .count(counter)
    );

    // the count is still when it is read, so each bit is synchronised on its own
    synchroniser #(.WIDTH(10)) counter_sync (
        .clk(ref_clk),
        .reset_n(ref_reset_n),
        .d(counter),
        .q(counter_seen)
    );

    lock_detector lock_detect (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .watching(watching),
        .enable(tracking),
        .decision(decision),
        .edges_gray(edges_gray),
        .lock(locked),
        .slip(),
        .stopped(stopped)
    );

    accumulator integral_path (
        .ref_clk(ref_clk),
        .reset_n(ref_reset_n),
        .hold(hold),
        .gear(gear),
        .late(late),
        .load(load),
        .load_value({load_code, 12'd0}),
        .load_residue(12'd0),
        .code(code),
        .value(integral),
        .residue()
    );

    // the watchdog flag clears lock without the reference, whose domain may be stopped
    assign lock = locked && tracking && !lost;

    assign band = force_band ? forced_band : (searching ? search_band : sequencer_band);
    assign pump = force_pump ? forced_pump : sequencer_pump;
    assign pd = mode == POWER_DOWN;

endmodule
