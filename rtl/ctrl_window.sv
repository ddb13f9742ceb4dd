// Count window: fdiv cycles over a set number of reference cycles

module ctrl_window #(
    parameter int COUNT_BITS = 14,
    parameter int SHORT_CYCLES = 128,
    parameter int LONG_CYCLES = 2048,
    parameter int TIMEOUT_CYCLES = 64
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic                  start,
    input  logic                  long_window,

    // Snapshot handshake with the fdiv domain
    output logic                  snap_req,
    input  logic                  snap_ack,
    input  logic [COUNT_BITS-1:0] snap_count,

    output logic                  done,
    output logic [COUNT_BITS-1:0] count
);

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        FIRST_REQ,
        FIRST_DROP,
        HOLD,
        LAST_REQ,
        LAST_DROP
    } state_t;

    state_t state;
    logic ack_sync;
    logic [11:0] elapsed;
    logic [11:0] length;
    logic [6:0] waited;
    logic [COUNT_BITS-1:0] first;
    logic timed_out, dead;

    ctrl_sync ack_synchroniser (.clk(clk), .reset_n(reset_n), .d(snap_ack), .q(ack_sync));

    assign timed_out = waited == 7'(TIMEOUT_CYCLES - 1);

    // Take a snapshot at the start and another one the window length later; both
    // see the same synchroniser latency, so the difference counts the window
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            snap_req <= 1'b0;
            elapsed <= '0;
            length <= '0;
            waited <= '0;
            first <= '0;
            done <= 1'b0;
            count <= '0;
            dead <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            snap_req <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            elapsed <= elapsed + 1'b1;
            waited <= waited + 1'b1;
            case (state)
                IDLE: begin
                    if (start) begin
                        length <= long_window ? 12'(LONG_CYCLES - 1) : 12'(SHORT_CYCLES - 1);
                        waited <= '0;
                        dead <= 1'b0;
                        state <= CLEAR;
                    end
                end
                CLEAR: begin
                    // Wait for the previous acknowledge to fall before a new request
                    if (!ack_sync) begin
                        snap_req <= 1'b1;
                        elapsed <= '0;
                        waited <= '0;
                        state <= FIRST_REQ;
                    end else if (timed_out) begin
                        dead <= 1'b1;
                        waited <= '0;
                        state <= LAST_DROP;
                    end
                end
                FIRST_REQ: begin
                    if (ack_sync) begin
                        first <= snap_count;
                        snap_req <= 1'b0;
                        waited <= '0;
                        state <= FIRST_DROP;
                    end else if (timed_out) begin
                        state <= LAST_DROP;
                        snap_req <= 1'b0;
                        dead <= 1'b1;
                        waited <= '0;
                    end
                end
                FIRST_DROP: begin
                    if (!ack_sync) state <= HOLD;
                    else if (timed_out) begin
                        dead <= 1'b1;
                        state <= LAST_DROP;
                        waited <= '0;
                    end
                end
                HOLD: begin
                    if (elapsed == length) begin
                        snap_req <= 1'b1;
                        waited <= '0;
                        state <= LAST_REQ;
                    end
                end
                LAST_REQ: begin
                    if (ack_sync) begin
                        count <= snap_count - first;
                        snap_req <= 1'b0;
                        waited <= '0;
                        state <= LAST_DROP;
                    end else if (timed_out) begin
                        snap_req <= 1'b0;
                        dead <= 1'b1;
                        waited <= '0;
                        state <= LAST_DROP;
                    end
                end
                LAST_DROP: begin
                    // A dead ring reads as a count of zero, which every check takes as too slow
                    if (!ack_sync || timed_out) begin
                        if (dead) count <= '0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
