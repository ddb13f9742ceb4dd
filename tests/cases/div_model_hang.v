// Behavioural divider as it was before the hand-over mend, kept as a known failing input:
// its end-of-cycle test comes first, so after N moves from 6 to 12 or 13 the output stays high

module div_model(pins, out);
   input wire [6:0] pins;
   output reg out;

   wire rst = pins[6];
   wire mod = pins[5];
   wire [3:0] ratio = pins[4:1];
   wire in = pins[0];

   reg [3:0] count;
   reg [3:0] length;

   initial begin
      out = 0;
      count = 0;
      length = 9;
   end

   // Rise at the end of a cycle; on the fall, sample mod for the rest of this cycle,
   // so a carry raised on one rising edge lengthens the interval up to the next
   always @(posedge in or posedge rst) begin
      if (rst) begin
         out <= 0;
         count <= 0;
         length <= ratio;
      end else if (count + 1 == length) begin
         out <= 1;
         count <= 0;
      end else begin
         count <= count + 1;
         if (count + 1 == ratio >> 1) begin
            out <= 0;
            length <= ratio + {3'b000, mod};
         end
      end
   end
endmodule
