// Two-flop synchroniser for a quasi-static control or a bus of them.
module txpll_sync #(
  parameter int                 WIDTH       = 1,
  parameter logic [WIDTH-1:0]   RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] stage, settled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {settled, stage} <= {RESET_VALUE, RESET_VALUE};
    else        {settled, stage} <= {stage, in};

  // A bus can be caught mid-change, one bit old and one new, for one cycle.
  // Its value is therefore taken only after two equal samples.
  if (WIDTH == 1) begin : single
    assign out = settled;
  end else begin : bus
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)                 out <= RESET_VALUE;
      else if (settled == stage)  out <= settled;
  end

endmodule
