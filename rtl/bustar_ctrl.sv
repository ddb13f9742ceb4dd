// BUSTAR control logic

module bustar_ctrl #(
    parameter int START_CYCLES = 768,
    parameter int SETTLE_CYCLES = 768,
    parameter int PARK_CYCLES = 256,
    parameter int TRIM_TARGET = 2322
) (
    input  logic       ref_clk,
    input  logic       reset_n,

    // Register port
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       standby,
    output logic       lock,

    // Analog core
    output logic [3:0] band,
    output logic [3:0] code,
    output logic       hold,
    output logic [1:0] force_tap,
    output logic       run,
    output logic       restart,
    output logic [3:0] int_n,
    output logic [3:0] frac_f,
    input  logic       fdiv,
    input  logic       wide
);

    localparam int COUNT_BITS = 14;
    localparam logic [3:0] INT_RESET = 4'd9;
    localparam logic [3:0] FRAC_RESET = 4'd10;

    logic ref_reset_n;
    logic [3:0] int_value, frac_value, int_hold, frac_hold;
    logic mode_run, mode_auto, mode_standby, int_written;
    logic cal_band_we, cal_code_we;
    logic [3:0] cal_band, cal_code;
    logic cal_done, cal_failed, band_end;
    logic cfg_req, cfg_ack, snap_req, snap_ack;
    logic [COUNT_BITS-1:0] snap_count, window_count;
    logic window_done;
    logic search_enable, search_start, search_done, search_at_end, search_window, search_fast;
    logic trim_enable, trim_start, trim_done, trim_fail, trim_window;
    logic [1:0] trim_force, park_tap;
    logic lock_enable;

    // Assert reset at once, release it on ref
    ctrl_sync reset_synchroniser (.clk(ref_clk), .reset_n(reset_n), .d(1'b1), .q(ref_reset_n));

    ctrl_registers #(
        .INT_RESET(INT_RESET),
        .FRAC_RESET(FRAC_RESET)
    ) registers (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(reg_rdata),
        .cal_band_we(cal_band_we), .cal_band(cal_band), .cal_code_we(cal_code_we), .cal_code(cal_code),
        .lock(lock), .cal_done(cal_done), .cal_failed(cal_failed), .band_end(band_end),
        .int_value(int_value), .frac_value(frac_value), .band(band), .code(code),
        .mode_run(mode_run), .mode_auto(mode_auto), .mode_standby(mode_standby),
        .int_written(int_written)
    );

    // N and F cross into the fdiv domain only on an INT write
    ctrl_handover #(
        .INT_RESET(INT_RESET),
        .FRAC_RESET(FRAC_RESET)
    ) handover (
        .clk(ref_clk), .reset_n(ref_reset_n), .load(int_written),
        .int_value(int_value), .frac_value(frac_value), .ack(cfg_ack),
        .req(cfg_req), .int_hold(int_hold), .frac_hold(frac_hold)
    );

    ctrl_fdiv_domain #(
        .COUNT_BITS(COUNT_BITS),
        .INT_RESET(INT_RESET),
        .FRAC_RESET(FRAC_RESET)
    ) fdiv_domain (
        .fdiv(fdiv), .reset_n(reset_n),
        .snap_req(snap_req), .snap_ack(snap_ack), .snap_count(snap_count),
        .cfg_req(cfg_req), .int_hold(int_hold), .frac_hold(frac_hold), .cfg_ack(cfg_ack),
        .int_n(int_n), .frac_f(frac_f)
    );

    ctrl_window #(
        .COUNT_BITS(COUNT_BITS)
    ) window (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .enable(search_enable || trim_enable),
        .start(search_window || trim_window), .long_window(trim_enable),
        .snap_req(snap_req), .snap_ack(snap_ack), .snap_count(snap_count),
        .done(window_done), .count(window_count)
    );

    ctrl_band_search #(
        .COUNT_BITS(COUNT_BITS)
    ) band_search (
        .clk(ref_clk), .reset_n(ref_reset_n), .enable(search_enable), .start(search_start),
        .window_start(search_window), .window_done(window_done), .window_count(window_count),
        .band_we(cal_band_we), .band(cal_band), .done(search_done), .at_end(search_at_end),
        .fast(search_fast)
    );

    ctrl_gain_trim #(
        .COUNT_BITS(COUNT_BITS),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .TRIM_TARGET(TRIM_TARGET)
    ) gain_trim (
        .clk(ref_clk), .reset_n(ref_reset_n), .enable(trim_enable), .start(trim_start),
        .high_first(search_fast),
        .window_start(trim_window), .window_done(window_done), .window_count(window_count),
        .force_tap(trim_force), .park_tap(park_tap), .code_we(cal_code_we), .code(cal_code),
        .done(trim_done), .out_of_range(trim_fail)
    );

    ctrl_sequencer #(
        .START_CYCLES(START_CYCLES),
        .PARK_CYCLES(PARK_CYCLES)
    ) sequencer (
        .clk(ref_clk), .reset_n(ref_reset_n),
        .mode_run(mode_run), .mode_auto(mode_auto), .mode_standby(mode_standby),
        .standby(standby), .int_written(int_written),
        .search_enable(search_enable), .search_start(search_start), .search_done(search_done),
        .search_at_end(search_at_end),
        .trim_enable(trim_enable), .trim_start(trim_start), .trim_done(trim_done),
        .trim_fail(trim_fail), .trim_force(trim_force), .park_tap(park_tap),
        .run(run), .restart(restart), .hold(hold), .force_tap(force_tap), .lock_enable(lock_enable),
        .cal_done(cal_done), .cal_failed(cal_failed), .band_end(band_end)
    );

    ctrl_lock lock_detector (
        .clk(ref_clk), .reset_n(ref_reset_n), .enable(lock_enable), .clear(int_written),
        .wide(wide), .lock(lock)
    );

endmodule
