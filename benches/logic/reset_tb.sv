`timescale 1ns / 1ps

module reset_tb;

  logic        clk_logic = 1'b0, clk_count = 1'b0, pclk = 1'b0;
  logic        rst_n = 1'b0, presetn = 1'b0;
  logic        amp_high = 1'b0;
  `include "txpll_logic_signals.svh"
  int          unknown = 0;

  txpll_logic dut (.*);

  always #4   clk_logic = ~clk_logic;
  always #8   clk_count = ~clk_count;
  always #5   pclk      = ~pclk;

  function automatic int unknown_bits(input logic [51:0] bits);
    int n = 0;
    for (int i = 0; i < 52; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
    return n;
  endfunction

  function automatic logic [51:0] outputs();
    return {prdata, pready, pslverr, bias_en, vtune_hold, fll_en, ss_en, band, trim, lock, fail, ref_lost, state};
  endfunction

  initial #10000 $fatal(1, "reset test did not finish");

  initial begin
    // RESET WITH CLOCKS RUNNING
    repeat (8) @(posedge clk_count);
    rst_n   = 1'b1;
    presetn = 1'b1;
    repeat (8) @(posedge clk_count);

    // OUTPUTS AT REST
    unknown += unknown_bits(outputs());

    // EVERY REGISTER READ
    for (int address = 0; address < 16; address += 4) begin
      @(negedge pclk);
      psel  = 1'b1;
      paddr = 4'(address);
      @(negedge pclk);
      penable = 1'b1;
      #1 unknown += unknown_bits(outputs());
      @(negedge pclk);
      psel    = 1'b0;
      penable = 1'b0;
    end

    $display("reset_unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
