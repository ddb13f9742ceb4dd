// Reset testbench for the control logic
`timescale 1ps / 1ps

module logic_reset_tb;

    logic ref_clk = 1'b0;
    logic reset_n = 1'b1;
    logic [2:0] reg_addr = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic standby = 1'b0;
    logic fdiv = 1'b0;
    logic wide = 1'b0;

    wire [7:0] reg_rdata;
    wire lock, hold, run, restart;
    wire [3:0] band, code, int_n, frac_f;
    wire [1:0] force_tap;

    int checks = 0;

    bustar_ctrl dut (.*);

    // Reference at 250 MHz; fdiv stays low, as the ring is stopped from reset on
    always #2000 ref_clk = ~ref_clk;

    // Report each unknown output bit
    task automatic check(input string phase);
        logic [29:0] bits;
        string names [30];
        bits = {reg_rdata, lock, band, code, hold, force_tap, run, restart, int_n, frac_f};
        for (int i = 0; i < 8; i++) names[29 - i] = $sformatf("reg_rdata[%0d]", 7 - i);
        names[21] = "lock";
        for (int i = 0; i < 4; i++) names[20 - i] = $sformatf("band[%0d]", 3 - i);
        for (int i = 0; i < 4; i++) names[16 - i] = $sformatf("code[%0d]", 3 - i);
        names[12] = "hold";
        names[11] = "force_tap[1]";
        names[10] = "force_tap[0]";
        names[9] = "run";
        names[8] = "restart";
        for (int i = 0; i < 4; i++) names[7 - i] = $sformatf("int_n[%0d]", 3 - i);
        for (int i = 0; i < 4; i++) names[3 - i] = $sformatf("frac_f[%0d]", 3 - i);
        for (int i = 0; i < 30; i++) begin
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) $display("unknown %s %s", names[i], phase);
        end
        checks++;
    endtask

    // Read every address
    task automatic sweep(input string phase);
        for (int address = 0; address < 8; address++) begin
            @(negedge ref_clk);
            reg_addr = 3'(address);
            #1000;
            check($sformatf("%s_addr%0d", phase, address));
        end
    endtask

    initial begin
        // Assert reset on a driven line, with the reference running
        #5000 reset_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        sweep("in_reset");

        // Release it and read again
        @(negedge ref_clk) reset_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        sweep("after_reset");

        $display("checks %0d", checks);
        $finish;
    end

endmodule
