// N and F handover, reference side

module ctrl_handover #(
    parameter logic [3:0] INT_RESET = 4'd9,
    parameter logic [3:0] FRAC_RESET = 4'd10
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       load,
    input  logic [3:0] int_value,
    input  logic [3:0] frac_value,
    input  logic       ack,
    output logic       req,
    output logic [3:0] int_hold,
    output logic [3:0] frac_hold
);

    logic pending;
    logic ack_sync;

    ctrl_sync ack_synchroniser (.clk(clk), .reset_n(reset_n), .d(ack), .q(ack_sync));

    // Four-phase handshake; the held word stays still while req is high
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pending <= 1'b0;
            req <= 1'b0;
            int_hold <= INT_RESET;
            frac_hold <= FRAC_RESET;
        end else begin
            if (!req && !ack_sync && (pending || load)) begin
                int_hold <= int_value;
                frac_hold <= frac_value;
                req <= 1'b1;
                pending <= 1'b0;
            end else begin
                if (load) pending <= 1'b1;
                if (req && ack_sync) req <= 1'b0;
            end
        end
    end

endmodule
