// Band search and gain trim against counts from the fitted tuning curves

module band_search_tb;

    localparam int BANDS = 16;
    localparam int MOST = 256;
    localparam int COUNTS = 3;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic search_enable = 1'b0;
    logic search_start = 1'b0;
    logic trim_enable = 1'b0;
    logic trim_start = 1'b0;
    logic search_window, trim_window;
    logic window_done = 1'b0;
    logic [13:0] window_count = '0;
    logic band_we, search_done, at_end, fast;
    logic code_we, trim_done, out_of_range;
    logic [3:0] band, code;
    logic [1:0] force_tap, park_tap;
    logic [13:0] counts [0:MOST * BANDS * COUNTS - 1];
    integer targets, target, finished, windows, slot, written;

    ctrl_band_search search (
        .clk(clk), .reset_n(reset_n), .enable(search_enable), .start(search_start),
        .window_start(search_window), .window_done(window_done), .window_count(window_count),
        .band_we(band_we), .band(band), .done(search_done), .at_end(at_end),
        .fast(fast)
    );

    // Settling has no bearing on the counts here, so it is cut to a few cycles
    ctrl_gain_trim #(.SETTLE_CYCLES(4)) trim (
        .clk(clk), .reset_n(reset_n), .enable(trim_enable), .start(trim_start), .high_first(fast),
        .window_start(trim_window), .window_done(window_done), .window_count(window_count),
        .force_tap(force_tap), .park_tap(park_tap), .code_we(code_we), .code(code), .done(trim_done),
        .out_of_range(out_of_range)
    );

    always #2 clk = ~clk;

    // Serve one count window three cycles after it opens, from the slot of the band and tap
    task automatic serve(input integer count_slot);
        repeat (3) @(posedge clk);
        window_count <= counts[(target * BANDS + band) * COUNTS + count_slot];
        window_done <= 1'b1;
        windows = windows + 1;
        @(posedge clk) window_done <= 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("targets=%d", targets) || targets < 1 || targets > MOST) begin
            $display("error: targets must be 1 to %0d", MOST);
            $finish;
        end
        $readmemh("counts.hex", counts);
        repeat (2) @(posedge clk);
        reset_n <= 1'b1;

        for (target = 0; target < targets; target = target + 1) begin
            // Search the band with the filter at the middle tap
            search_enable <= 1'b1;
            @(posedge clk) search_start <= 1'b1;
            @(posedge clk) search_start <= 1'b0;
            finished = 0;
            windows = 0;
            while (!finished) begin
                @(posedge clk);
                if (search_done) finished = 1;
                else if (search_window) serve(0);
                if (windows > 8) begin
                    $display("error: target %0d took more than 8 search windows", target);
                    $finish;
                end
            end
            search_enable <= 1'b0;

            // Trim on the kept band at the outer taps
            trim_enable <= 1'b1;
            @(posedge clk) trim_start <= 1'b1;
            @(posedge clk) trim_start <= 1'b0;
            finished = 0;
            written = 0;
            while (!finished) begin
                @(posedge clk);
                if (code_we) written = 1;
                if (trim_done) finished = 1;
                else if (trim_window) begin
                    if (force_tap == 2'd1) slot = 1;
                    else if (force_tap == 2'd3) slot = 2;
                    else begin
                        $display("error: target %0d trim counted at tap %0d", target, force_tap);
                        $finish;
                    end
                    serve(slot);
                end
                if (windows > 10) begin
                    $display("error: target %0d took more than 10 windows", target);
                    $finish;
                end
            end
            trim_enable <= 1'b0;
            if (written == out_of_range) begin
                $display("error: target %0d trim wrote code %0d and failed %0d", target, written, out_of_range);
                $finish;
            end
            $display("target %0d band %0d end %0d windows %0d code %0d failed %0d park %0d",
                     target, band, at_end, windows, code, out_of_range, park_tap);
        end
        $display("searched %0d", targets);
        $finish;
    end

endmodule
