// Bias network that reports good a fixed time after it is enabled.
`timescale 1ps/1fs

module bias_rnm (
  input  logic bias_en,
  input  real  bias_start_ns,
  output logic bias_good
);

  initial bias_good = 1'b0;

  always @(bias_en) begin
    if (!bias_en)
      bias_good = 1'b0;
    else begin
      #(bias_start_ns * 1000.0);
      if (bias_en)
        bias_good = 1'b1;
    end
  end

endmodule
