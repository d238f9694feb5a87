// trim and ss_en as they were before each rising edge of clk_logic, read ahead of the design's
// flip-flops, so a trim step on the edge where ss_en rises or falls is seen
logic [3:0] trim_before = 4'd15;
logic       ss_en_before = 1'b0;

always @(posedge clk_logic) begin
  trim_before  = trim;
  ss_en_before = ss_en;
end
