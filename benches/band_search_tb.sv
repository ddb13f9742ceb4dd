// Band search against counts from the fitted tuning curves

module band_search_tb;

    localparam int BANDS = 16;
    localparam int MOST = 256;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic enable = 1'b0;
    logic start = 1'b0;
    logic window_start;
    logic window_done = 1'b0;
    logic [13:0] window_count = '0;
    logic band_we, done, at_end;
    logic [3:0] band;
    logic [13:0] counts [0:MOST * BANDS - 1];
    integer targets, target, finished, windows;

    ctrl_band_search dut (
        .clk(clk), .reset_n(reset_n), .enable(enable), .start(start),
        .window_start(window_start), .window_done(window_done), .window_count(window_count),
        .band_we(band_we), .band(band), .done(done), .at_end(at_end)
    );

    always #2 clk = ~clk;

    initial begin
        if (!$value$plusargs("targets=%d", targets) || targets < 1 || targets > MOST) begin
            $display("error: targets must be 1 to %0d", MOST);
            $finish;
        end
        $readmemh("counts.hex", counts);
        repeat (2) @(posedge clk);
        reset_n <= 1'b1;
        enable <= 1'b1;

        // Search each target; every count window closes three cycles after it opens
        for (target = 0; target < targets; target = target + 1) begin
            @(posedge clk) start <= 1'b1;
            @(posedge clk) start <= 1'b0;
            finished = 0;
            windows = 0;
            while (!finished) begin
                @(posedge clk);
                if (done) begin
                    finished = 1;
                end else if (window_start) begin
                    repeat (3) @(posedge clk);
                    window_count <= counts[target * BANDS + band];
                    window_done <= 1'b1;
                    windows = windows + 1;
                    @(posedge clk) window_done <= 1'b0;
                end
                if (windows > 8) begin
                    $display("error: target %0d took more than 8 windows", target);
                    $finish;
                end
            end
            $display("target %0d band %0d end %0d windows %0d", target, band, at_end, windows);
        end
        $display("searched %0d", targets);
        $finish;
    end

endmodule
