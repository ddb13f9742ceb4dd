// Control logic for d_cosim, one input and one output vector

module ctrl_model(pins, outs);
   input wire [16:0] pins;
   output wire [29:0] outs;

   bustar_ctrl core(
      .ref_clk(pins[0]),
      .fdiv(pins[1]),
      .wide(pins[2]),
      .standby(pins[3]),
      .reg_we(pins[4]),
      .reg_wdata(pins[12:5]),
      .reg_addr(pins[15:13]),
      .reset_n(pins[16]),
      .frac_f(outs[3:0]),
      .int_n(outs[7:4]),
      .restart(outs[8]),
      .run(outs[9]),
      .force_tap(outs[11:10]),
      .hold(outs[12]),
      .code(outs[16:13]),
      .band(outs[20:17]),
      .lock(outs[21]),
      .reg_rdata(outs[29:22])
   );
endmodule
