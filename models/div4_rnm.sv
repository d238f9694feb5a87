// Ripple divide-by-four from the reference to the logic clock.
`timescale 1ps/1fs

module div4_rnm #(
  parameter real STAGE_DELAY_PS = 40.0
) (
  input  logic in,
  output logic out
);

  logic half;

  task automatic preset;
    half = 1'b0;
    out = 1'b0;
  endtask

  initial preset();

  always @(posedge in) half <= #(STAGE_DELAY_PS) ~half;
  always @(posedge half) out <= #(STAGE_DELAY_PS) ~out;

endmodule
