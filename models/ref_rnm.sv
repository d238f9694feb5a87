// Reference clock that can be stopped and restarted.
`timescale 1ps/1fs

module ref_rnm (
  input  logic run,
  input  real  period_ps,
  output logic ref_clk
);

  initial ref_clk = 1'b0;

  // Each start begins with half a period low
  always @(posedge run) begin : running
    forever begin
      #(period_ps / 2.0) ref_clk = 1'b1;
      #(period_ps / 2.0) ref_clk = 1'b0;
    end
  end

  always @(negedge run) begin
    disable running;
    ref_clk = 1'b0;
  end

endmodule
