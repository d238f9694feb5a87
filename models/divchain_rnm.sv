// Delay of the divider chain from the tank to fb and clk_count.
`timescale 1ps/1fs

module divchain_rnm (
  input  logic fb_in,
  input  logic count_in,
  input  real  delay_ps,
  output logic fb,
  output logic clk_count
);

  initial begin
    fb = 1'b0;
    clk_count = 1'b0;
  end

  // Transport delay, so a drifting delay_ps moves each edge and drops none
  always @(fb_in) fb <= #(delay_ps) fb_in;
  always @(count_in) clk_count <= #(delay_ps) count_in;

endmodule
