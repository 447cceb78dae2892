// tulsyn control logic reset test
`timescale 1ns / 1ps

module tulsyn_ctrl_reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic [1:0]  reg_addr = 2'd0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;
  logic        div_out = 1'b0;
  logic        div_still = 1'b0;
  logic [15:0] reg_rdata [2];
  logic        en [2];
  logic        test_en [2];
  logic [2:0]  band [2];
  logic        lock [2];
  int          unknown = 0;

  // Run one copy from a toggling div_out and one whose div_out never moves
  tulsyn_ctrl running (
    .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .div_out,
    .reg_rdata(reg_rdata[0]), .en(en[0]), .test_en(test_en[0]), .band(band[0]), .lock(lock[0])
  );

  tulsyn_ctrl still (
    .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .div_out(div_still),
    .reg_rdata(reg_rdata[1]), .en(en[1]), .test_en(test_en[1]), .band(band[1]), .lock(lock[1])
  );

  always #20 ref_clk = !ref_clk;
  always #19.3 div_out = !div_out;

  task automatic count_unknown(input string name, input logic [15:0] value, input int width);
    int bits = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) bits++;
    if (bits != 0) $display("  %s has %0d unknown bits (%b)", name, bits, value);
    unknown += bits;
  endtask

  task automatic check_outputs(input string step);
    string copy [2] = '{"div_out running", "div_out held still"};
    for (int k = 0; k < 2; k++) begin
      int earlier = unknown;
      count_unknown("en", 16'(en[k]), 1);
      count_unknown("test_en", 16'(test_en[k]), 1);
      count_unknown("band", 16'(band[k]), 3);
      count_unknown("lock", 16'(lock[k]), 1);
      for (int address = 0; address < 4; address++) begin
        reg_addr = 2'(address);
        #1;
        count_unknown($sformatf("reg_rdata at address %0d", address), reg_rdata[k], 16);
      end
      $display("%s, %s: %0d unknown output bits", step, copy[k], unknown - earlier);
    end
  endtask

  // Release reset and look at every output
  task automatic release_reset(input string step);
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    $display("%s: reset released", step);
    repeat (8) @(posedge ref_clk);
    #3 check_outputs($sformatf("%s, 8 cycles on", step));

    // Wait past the first counter window, so unknowns in the count reach the outputs
    repeat (1100) @(posedge ref_clk);
    #3 check_outputs($sformatf("%s, 1108 cycles on", step));
  endtask

  // Assert reset a little after time 0
  // An initial value of 0 gives no negedge, so a flop whose clock never moves would stay unknown
  // in simulation although the silicon clears it.
  initial begin
    #5 rst_n = 1'b0;
    $display("power-up: reset asserted with every input driven");
    release_reset("power-up");

    // Write CONTROL and BAND, then reset again with div_out held high
    div_still = 1'b1;
    reg_wdata = 16'h0007;
    for (int address = 0; address < 2; address++) begin
      reg_addr = 2'(address);
      reg_write = 1'b1;
      @(posedge ref_clk);
      #3 reg_write = 1'b0;
    end
    rst_n = 1'b0;
    $display("second reset: asserted after writes");
    release_reset("second reset");

    $display("reset test done, %0d unknown output bits in all", unknown);
    $finish;
  end

endmodule
