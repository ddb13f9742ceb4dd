// Lock and loss-of-lock detection

module ctrl_lock #(
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_WINDOW = 16,
    parameter int LOSS_COUNT = 4,
    parameter int WARMUP_CYCLES = 4
) (
    input  logic clk,
    input  logic reset_n,
    input  logic enable,
    input  logic clear,
    input  logic wide,
    output logic lock
);

    logic wide_sync;
    logic [5:0] clean;
    logic [2:0] warmup;
    logic [LOSS_WINDOW-2:0] history;
    logic [4:0] wide_count;

    // wide changes 45 to 90 ps after the rising reference edge, which the first
    // synchroniser flop must sample before; the flow keeps the skew of ref under that
    ctrl_sync wide_synchroniser (.clk(clk), .reset_n(reset_n), .d(wide), .q(wide_sync));

    // Count wide cycles in the last 16, this one included
    function automatic logic [4:0] ones(input logic [LOSS_WINDOW-1:0] bits);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < LOSS_WINDOW; i++) total = total + 5'(bits[i]);
        return total;
    endfunction

    assign wide_count = ones({history[LOSS_WINDOW-2:0], wide_sync});

    // Skip the cycles that were read before the detector was released
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lock <= 1'b0;
            clean <= '0;
            warmup <= '0;
            history <= '0;
        end else if (!enable || clear) begin
            lock <= 1'b0;
            clean <= '0;
            warmup <= '0;
            history <= '0;
        end else if (warmup != 3'(WARMUP_CYCLES)) begin
            warmup <= warmup + 1'b1;
        end else begin
            history <= {history[LOSS_WINDOW-3:0], wide_sync};
            if (!lock) begin
                if (wide_sync) clean <= '0;
                else if (clean == 6'(LOCK_CYCLES - 1)) lock <= 1'b1;
                else clean <= clean + 1'b1;
            end else if (wide_count >= 5'(LOSS_COUNT)) begin
                lock <= 1'b0;
                clean <= '0;
            end
        end
    end

endmodule
