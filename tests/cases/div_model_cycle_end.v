// Behavioural divider as it was before N moved to the rising fdiv edge, kept as a known failing
// input: it takes a new N where a cycle ends, one cycle after the transistor divider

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
   reg fresh;
   reg half_done;

   // The first cycle after reset reads N live up to its half-way point, because N can settle
   // while reset holds the count with no input edge to load it
   wire [3:0] next = fresh ? ratio : base;

   initial begin
      out = 0;
      count = 0;
      base = 9;
      length = 9;
      fresh = 1;
      half_done = 0;
   end

   // Fall half way and add mod for the rest of the cycle there, so a carry raised on one rising
   // edge lengthens the interval up to the next. Rise at the end and take the next N there.
   // A cycle can end only after its own half-way point, because the last cycle's length is held
   // until then and after a change from 6 to 12 or 13 equals the new half.
   always @(posedge in or posedge rst) begin
      if (rst) begin
         out <= 0;
         count <= 0;
         fresh <= 1;
         half_done <= 0;
      end else if (!half_done) begin
         count <= count + 1;
         if (count + 1 == next >> 1) begin
            out <= 0;
            base <= next;
            length <= next + {3'b000, mod};
            fresh <= 0;
            half_done <= 1;
         end
      end else if (count + 1 == length) begin
         out <= 1;
         count <= 0;
         base <= ratio;
         half_done <= 0;
      end else begin
         count <= count + 1;
      end
   end
endmodule
