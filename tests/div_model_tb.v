// Ratio changes of the behavioural divider

`timescale 1ps/1ps

module div_model_tb;
   localparam TOTAL = 120;
   localparam CHANGE_AFTER = 3;

   reg in = 0;
   reg rst = 1;
   reg mod = 0;
   reg [3:0] ratio = 9;
   wire out;

   div_model dut({rst, mod, ratio, in}, out);

   integer edges;
   integer rises [0:TOTAL];
   integer count;
   integer cases;
   integer failures;
   integer carry, old_ratio, new_ratio, at;

   // Count input edges, and note the input edge of every output rise
   always @(posedge in) edges = edges + 1;
   always @(posedge out) begin
      if (count <= TOTAL) rises[count] = edges;
      count = count + 1;
   end

   // Check every rise against the rule: a change written before the first input edge of a cycle
   // belongs to that cycle, a later one to the next, and mod adds to both
   task check(input integer carry, input integer old_ratio, input integer new_ratio, input integer at);
      integer expected [0:TOTAL];
      integer wanted, index, position, wrong;
      begin
         wanted = 0;
         position = old_ratio + carry;
         while (position <= TOTAL) begin
            expected[wanted] = position;
            wanted = wanted + 1;
            position = position + (wanted < CHANGE_AFTER + (at > 0) ? old_ratio : new_ratio) + carry;
         end
         wrong = count != wanted;
         for (index = 0; index < wanted && index < count; index = index + 1)
            if (rises[index] != expected[index]) wrong = 1;
         if (wrong) begin
            failures = failures + 1;
            $write("miss: mod %0d, N %0d to %0d after %0d edges, rises at", carry, old_ratio, new_ratio, at);
            for (index = 0; index < count && index <= TOTAL; index = index + 1) $write(" %0d", rises[index]);
            $write("\n");
         end
      end
   endtask

   // Run one change of N, written between input edges, at edge at of the cycle after the third rise
   task run(input integer carry, input integer old_ratio, input integer new_ratio, input integer at);
      integer step;
      reg changed;
      begin
         // Settle N under reset with no input edge, from the value the change will write
         rst = 1;
         ratio = new_ratio;
         mod = carry;
         #20 ratio = old_ratio;
         #20 rst = 0;
         edges = 0;
         count = 0;
         changed = 0;
         for (step = 1; step <= TOTAL; step = step + 1) begin
            #5 in = 1;
            #5 in = 0;
            if (!changed && count >= CHANGE_AFTER && edges == rises[CHANGE_AFTER - 1] + at) begin
               ratio = new_ratio;
               changed = 1;
            end
         end
         if (!changed) begin
            failures = failures + 1;
            $display("miss: mod %0d, N %0d to %0d after %0d edges, N never changed",
                     carry, old_ratio, new_ratio, at);
         end else begin
            check(carry, old_ratio, new_ratio, at);
         end
         cases = cases + 1;
      end
   endtask

   initial begin
      cases = 0;
      failures = 0;
      for (carry = 0; carry <= 1; carry = carry + 1)
         for (old_ratio = 6; old_ratio <= 13; old_ratio = old_ratio + 1) begin
            for (new_ratio = 6; new_ratio <= 13; new_ratio = new_ratio + 1)
               for (at = 0; at < old_ratio + carry; at = at + 1)
                  run(carry, old_ratio, new_ratio, at);
            $display("div_model_tb: mod %0d, from N %0d, %0d cases, %0d failures so far",
                     carry, old_ratio, cases, failures);
         end
      $display("div_model_tb: %0d cases, %0d failures", cases, failures);
      $finish;
   end
endmodule
