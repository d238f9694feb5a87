// Phase-frequency detector with a delay in its reset path.
`timescale 1ps/1fs

module pfd_rnm #(
  parameter real RESET_DELAY_PS = 80.0
) (
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  task automatic preset;
    up = 1'b0;
    dn = 1'b0;
  endtask

  initial preset();

  always @(posedge ref_clk) up = 1'b1;
  always @(posedge fb) dn = 1'b1;

  always @(posedge (up & dn)) begin
    #(RESET_DELAY_PS);
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
