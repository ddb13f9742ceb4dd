// Band search

module ctrl_band_search #(
    parameter int COUNT_BITS = 14,
    parameter int TARGET = 128,
    parameter int GAP_CYCLES = 8
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic                  start,

    // Count window
    output logic                  window_start,
    input  logic                  window_done,
    input  logic [COUNT_BITS-1:0] window_count,

    output logic                  band_we,
    output logic [3:0]            band,
    output logic                  done,
    output logic                  at_end,
    output logic                  fast
);

    typedef enum logic [1:0] {
        IDLE,
        GAP,
        MEASURE
    } state_t;

    state_t state;
    logic [3:0] sar, mask, trial, best;
    logic [COUNT_BITS-1:0] best_error, error;
    logic [3:0] gap;
    logic slow;
    logic [3:0] sar_next, mask_next, winner;
    logic best_fast, winner_fast;

    // Distance of the count from the target, and the successive approximation step
    always_comb begin
        slow = window_count < COUNT_BITS'(TARGET);
        error = slow ? COUNT_BITS'(TARGET) - window_count : window_count - COUNT_BITS'(TARGET);
        sar_next = slow ? trial : sar;
        mask_next = mask >> 1;
        winner = error < best_error ? trial : best;
        winner_fast = error < best_error ? !slow && error != '0 : best_fast;
    end

    // Four binary steps keep the bit of every band found too slow. Both bands either
    // side of the target are then counted, except band 0, which the steps never try,
    // so it is counted fifth where the steps end there. The nearest count wins.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            sar <= '0;
            mask <= '0;
            trial <= '0;
            best <= '0;
            best_fast <= 1'b0;
            best_error <= '1;
            gap <= '0;
            band_we <= 1'b0;
            band <= '0;
            window_start <= 1'b0;
            done <= 1'b0;
            at_end <= 1'b0;
            fast <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            band_we <= 1'b0;
            window_start <= 1'b0;
            done <= 1'b0;
        end else begin
            band_we <= 1'b0;
            window_start <= 1'b0;
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        sar <= 4'd0;
                        mask <= 4'b1000;
                        trial <= 4'b1000;
                        best <= 4'b1000;
                        best_error <= '1;
                        band <= 4'b1000;
                        band_we <= 1'b1;
                        gap <= '0;
                        state <= GAP;
                    end
                end
                GAP: begin
                    // Let the ring settle on the new band before counting
                    gap <= gap + 1'b1;
                    if (gap == 4'(GAP_CYCLES - 1)) begin
                        window_start <= 1'b1;
                        state <= MEASURE;
                    end
                end
                MEASURE: begin
                    if (window_done) begin
                        best <= winner;
                        best_fast <= winner_fast;
                        if (error < best_error) best_error <= error;
                        sar <= sar_next;
                        mask <= mask_next;
                        gap <= '0;
                        if (mask_next != 4'd0) begin
                            trial <= sar_next | mask_next;
                            band <= sar_next | mask_next;
                            band_we <= 1'b1;
                            state <= GAP;
                        end else if (mask != 4'd0 && sar_next == 4'd0) begin
                            trial <= 4'd0;
                            band <= 4'd0;
                            band_we <= 1'b1;
                            state <= GAP;
                        end else begin
                            band <= winner;
                            band_we <= 1'b1;
                            at_end <= winner == 4'd0 || winner == 4'd15;
                            fast <= winner_fast;
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
