// Toggle handshake that keeps a copy of a status bus in another clock domain.
module txpll_handshake #(
  parameter int WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  logic [WIDTH-1:0] snapshot;
  logic             request, acknowledge;
  logic [1:0]       request_sync, acknowledge_sync;

  // SOURCE
  // A new snapshot is taken only once the last one has been acknowledged, so
  // snapshot is stable whenever target_clk reads it.
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      snapshot         <= '0;
      request          <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (request == acknowledge_sync[1]) begin
        snapshot <= source_data;
        request  <= ~request;
      end
    end

  // TARGET
  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      target_data  <= '0;
      acknowledge  <= 1'b0;
      request_sync <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        target_data <= snapshot;
        acknowledge <= request_sync[1];
      end
    end

endmodule
