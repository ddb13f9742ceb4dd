// Gain trim

module ctrl_gain_trim #(
    parameter int COUNT_BITS = 14,
    parameter int SETTLE_CYCLES = 768,
    parameter int WINDOW_CYCLES = 2048,
    // Crossover fc = Icp R1 Kvco / (2 pi N). The pump reference gives
    // Icp R1 = (16 + code) vdd 2.5 uA 27 kohm / (24 x 0.7 V) = (16 + code) vdd 4.018e-3,
    // and the tap counts give D = 2048 Kvco 0.3 vdd / (N fref), so vdd cancels and
    // (16 + code) D = 2 pi fc 614.4 / (4.018e-3 x 250 MHz) = 5573 at fc = 1.45 MHz.
    parameter int TRIM_TARGET = 5573
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic                  start,

    // Count window
    output logic                  window_start,
    input  logic                  window_done,
    input  logic [COUNT_BITS-1:0] window_count,

    output logic [1:0]            force_tap,
    output logic                  code_we,
    output logic [3:0]            code,
    output logic                  done,
    output logic                  out_of_range
);

    localparam logic [1:0] TAP_LOW = 2'd1;
    localparam logic [1:0] TAP_MID = 2'd2;
    localparam logic [1:0] TAP_HIGH = 2'd3;
    localparam int PRODUCT_BITS = COUNT_BITS + 7;

    typedef enum logic [2:0] {
        IDLE,
        LOW_SETTLE,
        LOW_COUNT,
        HIGH_SETTLE,
        HIGH_COUNT,
        SOLVE
    } state_t;

    state_t state;
    logic [9:0] settle;
    logic [COUNT_BITS-1:0] low_count, difference;
    logic [PRODUCT_BITS-1:0] product;

    always_comb begin
        case (state)
            LOW_SETTLE, LOW_COUNT: force_tap = TAP_LOW;
            HIGH_SETTLE, HIGH_COUNT: force_tap = TAP_HIGH;
            default: force_tap = TAP_MID;
        endcase
    end

    // Count at each outer tap after the filter settles; the same counts check that the
    // band reaches the target, below it at 0.35 vdd and above it at 0.65 vdd.
    // The code is the least one with (16 + code + 1/2) D at or above the target.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            settle <= '0;
            low_count <= '0;
            difference <= '0;
            product <= '0;
            window_start <= 1'b0;
            code_we <= 1'b0;
            code <= '0;
            done <= 1'b0;
            out_of_range <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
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
                        out_of_range <= 1'b0;
                        state <= LOW_SETTLE;
                    end
                end
                LOW_SETTLE, HIGH_SETTLE: begin
                    settle <= settle + 1'b1;
                    if (settle == 10'(SETTLE_CYCLES - 1)) begin
                        window_start <= 1'b1;
                        if (state == LOW_SETTLE) state <= LOW_COUNT;
                        else state <= HIGH_COUNT;
                    end
                end
                LOW_COUNT: begin
                    if (window_done) begin
                        low_count <= window_count;
                        settle <= '0;
                        if (window_count >= COUNT_BITS'(WINDOW_CYCLES)) begin
                            out_of_range <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            state <= HIGH_SETTLE;
                        end
                    end
                end
                HIGH_COUNT: begin
                    if (window_done) begin
                        if (window_count <= COUNT_BITS'(WINDOW_CYCLES)) begin
                            out_of_range <= 1'b1;
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            difference <= window_count - low_count;
                            product <= PRODUCT_BITS'(window_count - low_count) * PRODUCT_BITS'(33);
                            code <= 4'd0;
                            state <= SOLVE;
                        end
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
