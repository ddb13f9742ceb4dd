// Gain trim

module ctrl_gain_trim #(
    parameter int COUNT_BITS = 14,
    parameter int SETTLE_CYCLES = 768,
    parameter int WINDOW_CYCLES = 2048,
    // Icp = Iunit (BASE + code), code 0 to 15, a span of 4.75 to 1
    parameter int BASE = 4,
    // Crossover fc = Icp R1 Kvco / (2 pi N). The pump reference gives
    // Icp R1 = (4 + code) vdd 250 nA 27 kohm / 0.7 V = (4 + code) vdd 9.643e-3,
    // and the tap counts give D = 2048 Kvco 0.3 vdd / (N fref), so vdd cancels and
    // (4 + code) D = 2 pi fc 614.4 / (9.643e-3 x 250 MHz) = 2322 at fc = 1.45 MHz.
    parameter int TRIM_TARGET = 2322,
    // The band is judged over 0.15 V to vdd - 0.15 V by extending the tap counts by
    // EXTEND / 32 of D at each end. Reaching 0.15 V from the 0.35 vdd tap takes
    // (0.35 vdd - 0.15 V) / (0.3 vdd) = 7/6 - 0.5 V / vdd of D, which is 0.415 at 0.665 V,
    // 0.452 at 0.7 V and 0.486 at 0.735 V, and the top end is the same by symmetry.
    // 13/32 = 0.406 stays inside the window at every supply: it reaches 0.152 V at
    // 0.665 V and 0.168 V at 0.735 V.
    parameter int EXTEND = 13
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic                  start,
    input  logic                  high_first,

    // Count window
    output logic                  window_start,
    input  logic                  window_done,
    input  logic [COUNT_BITS-1:0] window_count,

    output logic [1:0]            force_tap,
    output logic [1:0]            park_tap,
    output logic                  code_we,
    output logic [3:0]            code,
    output logic                  done,
    output logic                  out_of_range
);

    localparam logic [1:0] TAP_LOW = 2'd1;
    localparam logic [1:0] TAP_MID = 2'd2;
    localparam logic [1:0] TAP_HIGH = 2'd3;
    localparam int PRODUCT_BITS = COUNT_BITS + 7;
    localparam int JUDGE_BITS = COUNT_BITS + 8;

    typedef enum logic [2:0] {
        IDLE,
        FIRST_SETTLE,
        FIRST_COUNT,
        SECOND_SETTLE,
        SECOND_COUNT,
        JUDGE,
        SOLVE
    } state_t;

    state_t state;
    logic [9:0] settle;
    logic high_early, parked;
    logic [1:0] first_tap, last_tap;
    logic [COUNT_BITS-1:0] low_count, high_count, difference;
    logic [PRODUCT_BITS-1:0] product;
    logic signed [JUDGE_BITS-1:0] gain, reach, low_excess, high_shortfall, quarter;

    // Count the tap on the target's side last, so that the filter ends near the locked
    // voltage; a band that ran fast at the middle tap locks at or below it
    assign first_tap = high_early ? TAP_HIGH : TAP_LOW;
    assign last_tap = high_early ? TAP_LOW : TAP_HIGH;

    always_comb begin
        case (state)
            FIRST_SETTLE, FIRST_COUNT: force_tap = first_tap;
            SECOND_SETTLE, SECOND_COUNT, JUDGE: force_tap = last_tap;
            default: force_tap = parked ? park_tap : TAP_MID;
        endcase
    end

    // Compare the tap counts with the window target, scaled by 32
    always_comb begin
        gain = JUDGE_BITS'(high_count) - JUDGE_BITS'(low_count);
        reach = gain * JUDGE_BITS'(EXTEND);
        low_excess = (JUDGE_BITS'(low_count) - JUDGE_BITS'(WINDOW_CYCLES)) <<< 5;
        high_shortfall = (JUDGE_BITS'(WINDOW_CYCLES) - JUDGE_BITS'(high_count)) <<< 5;
        quarter = gain <<< 3;
    end

    // Count at each outer tap after the filter settles. The band holds the target where
    // the counts, extended to the window's ends, lie either side of the window length.
    // The filter is parked at the last tap where the target lies beyond it or within a
    // quarter of the tap span of it, and at the middle tap otherwise.
    // The code is the least one with (BASE + code + 1/2) D at or above the target.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            settle <= '0;
            high_early <= 1'b0;
            parked <= 1'b0;
            park_tap <= TAP_MID;
            low_count <= '0;
            high_count <= '0;
            difference <= '0;
            product <= '0;
            window_start <= 1'b0;
            code_we <= 1'b0;
            code <= '0;
            done <= 1'b0;
            out_of_range <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            parked <= 1'b0;
            window_start <= 1'b0;
            code_we <= 1'b0;
            done <= 1'b0;
        end else begin
            window_start <= 1'b0;
            code_we <= 1'b0;
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        settle <= '0;
                        high_early <= high_first;
                        parked <= 1'b0;
                        out_of_range <= 1'b0;
                        state <= FIRST_SETTLE;
                    end
                end
                FIRST_SETTLE, SECOND_SETTLE: begin
                    settle <= settle + 1'b1;
                    if (settle == 10'(SETTLE_CYCLES - 1)) begin
                        window_start <= 1'b1;
                        if (state == FIRST_SETTLE) state <= FIRST_COUNT;
                        else state <= SECOND_COUNT;
                    end
                end
                FIRST_COUNT, SECOND_COUNT: begin
                    if (window_done) begin
                        if ((state == FIRST_COUNT) == high_early) high_count <= window_count;
                        else low_count <= window_count;
                        settle <= '0;
                        if (state == FIRST_COUNT) state <= SECOND_SETTLE;
                        else state <= JUDGE;
                    end
                end
                JUDGE: begin
                    if (gain <= 0 || low_excess > reach || high_shortfall > reach) begin
                        out_of_range <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        // Within a quarter of the span: 32 (2048 - low) or 32 (high - 2048)
                        // below 8 D
                        parked <= 1'b1;
                        if (high_early ? -low_excess < quarter : -high_shortfall < quarter)
                            park_tap <= last_tap;
                        else
                            park_tap <= TAP_MID;
                        difference <= COUNT_BITS'(gain);
                        product <= PRODUCT_BITS'(gain) * PRODUCT_BITS'(2 * BASE + 1);
                        code <= 4'd0;
                        state <= SOLVE;
                    end
                end
                SOLVE: begin
                    if (product >= PRODUCT_BITS'(2 * TRIM_TARGET) || code == 4'd15) begin
                        code_we <= 1'b1;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        code <= code + 1'b1;
                        product <= product + PRODUCT_BITS'({difference, 1'b0});
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
