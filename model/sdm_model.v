// Behavioural first-order modulator

module sdm_model(pins, carry);
   input wire [5:0] pins;
   output reg carry;

   wire rst = pins[5];
   wire [3:0] fraction = pins[4:1];
   wire clk = pins[0];

   reg [3:0] accumulator;

   initial begin
      accumulator = 8;
      carry = 0;
   end

   // Preset to mid-scale, then add the fraction on every clock
   always @(posedge clk or posedge rst) begin
      if (rst) begin
         accumulator <= 8;
         carry <= 0;
      end else begin
         {carry, accumulator} <= {1'b0, accumulator} + {1'b0, fraction};
      end
   end
endmodule
