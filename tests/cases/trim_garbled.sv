// Gain trim with its settle count lost

module ctrl_gain_trim #(
    parameter int COUNT_BITS = 14,
    parameter int SETTLE_CYCLES = ,
    parameter int WINDOW_CYCLES = 2048
) ();
endmodule
