// Behavioural dual-modulus divider

module div_model(pins, out);
   input wire [6:0] pins;
   output reg out;

   wire rst = pins[6];
   wire mod = pins[5];
   wire [3:0] ratio = pins[4:1];
   wire in = pins[0];

   reg [3:0] count;
   reg [3:0] base;
   reg [3:0] length;
   reg half_done;

   initial begin
      out = 0;
      count = 0;
      base = 9;
      length = 9;
      half_done = 0;
   end

   // Take N on the first input edge of every cycle, as the transistor divider's cells do, so
   // that a new N written on the rising output edge belongs to the cycle which that edge starts.
   // Fall half way and add mod for the rest of the cycle there, so a carry raised on one rising
   // edge lengthens the interval up to the next. Rise at the end. A cycle can end only after its
   // own half-way point, because the last cycle's length is held until then and after a change
   // from 6 to 12 or 13 equals the new half.
   always @(posedge in or posedge rst) begin
      if (rst) begin
         out <= 0;
         count <= 0;
         half_done <= 0;
      end else if (count == 0) begin
         count <= 1;
         base <= ratio;
      end else if (!half_done) begin
         count <= count + 1;
         if (count + 1 == base >> 1) begin
            out <= 0;
            length <= base + {3'b000, mod};
            half_done <= 1;
         end
      end else if (count + 1 == length) begin
         out <= 1;
         count <= 0;
         half_done <= 0;
      end else begin
         count <= count + 1;
      end
   end
endmodule
