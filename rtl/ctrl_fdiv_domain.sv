// Divider clock domain: fdiv counter and the N and F registers

module ctrl_fdiv_domain #(
    parameter int COUNT_BITS = 14,
    parameter logic [3:0] INT_RESET = 4'd9,
    parameter logic [3:0] FRAC_RESET = 4'd10
) (
    input  logic                  fdiv,
    input  logic                  reset_n,

    // Counter snapshot, requested from the reference domain
    input  logic                  snap_req,
    output logic                  snap_ack,
    output logic [COUNT_BITS-1:0] snap_count,

    // N and F, handed over from the reference domain
    input  logic                  cfg_req,
    input  logic [3:0]            int_hold,
    input  logic [3:0]            frac_hold,
    output logic                  cfg_ack,
    output logic [3:0]            int_n,
    output logic [3:0]            frac_f
);

    logic fdiv_reset_n;
    logic snap_req_sync, cfg_req_sync;
    logic [COUNT_BITS-1:0] count;
    logic [3:0] int_n_inverted;

    // Release reset on fdiv; the domain stays in reset while the ring is stopped. The
    // registers take reset_n itself as their asynchronous reset, so that they reset with
    // no fdiv edge, and the synchronised copy holds them until the release.
    ctrl_sync reset_synchroniser (.clk(fdiv), .reset_n(reset_n), .d(1'b1), .q(fdiv_reset_n));
    ctrl_sync snap_synchroniser (.clk(fdiv), .reset_n(reset_n), .d(snap_req), .q(snap_req_sync));
    ctrl_sync cfg_synchroniser (.clk(fdiv), .reset_n(reset_n), .d(cfg_req), .q(cfg_req_sync));

    // Count divider cycles and capture the count on request
    always_ff @(posedge fdiv or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            snap_count <= '0;
            snap_ack <= 1'b0;
        end else if (!fdiv_reset_n) begin
            count <= '0;
            snap_count <= '0;
            snap_ack <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (snap_req_sync && !snap_ack) begin
                snap_count <= count;
                snap_ack <= 1'b1;
            end else if (!snap_req_sync) begin
                snap_ack <= 1'b0;
            end
        end
    end

    // Load N and F together on the rising edge. The divider reads N from the next input edge on,
    // so it takes the new N up in the cycle that this edge starts, where a load on the falling
    // edge would land while its cells are already reading. The modulator has clocked the old F
    // on this same edge and adds the new one from the next.
    always_ff @(posedge fdiv or negedge reset_n) begin
        if (!reset_n) begin
            int_n_inverted <= ~INT_RESET;
            frac_f <= FRAC_RESET;
            cfg_ack <= 1'b0;
        end else if (!fdiv_reset_n) begin
            int_n_inverted <= ~INT_RESET;
            frac_f <= FRAC_RESET;
            cfg_ack <= 1'b0;
        end else if (cfg_req_sync && !cfg_ack) begin
            int_n_inverted <= ~int_hold;
            frac_f <= frac_hold;
            cfg_ack <= 1'b1;
        end else if (!cfg_req_sync) begin
            cfg_ack <= 1'b0;
        end
    end

    // Keep N inverted in its flip-flops, whose only output is inverting, so that the pins need no
    // inverter. The divider needs N within 230 ps of fdiv, and the flow clocks these flip-flops
    // ahead of the clock tree for that (flow/handover_clock.tcl).
    assign int_n = ~int_n_inverted;

endmodule
