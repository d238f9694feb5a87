// Reference watchdog, clocked by the free-running oscillator.
module txpll_watchdog #(
  parameter int TIMEOUT = 64           // clk_count cycles without a heartbeat edge
) (
  input  logic clk_logic,
  input  logic rst_logic_n,            // power-on reset only, never ref_lost
  input  logic clk_count,
  input  logic rst_count_n,
  output logic ref_lost
);

  // HEARTBEAT
  // One toggle every 8th clk_logic cycle. A toggle every cycle would be a
  // 62.5 MHz square wave that clk_count samples at a fixed phase in lock.
  logic [2:0] beat_count;
  logic       heartbeat;

  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) begin
      beat_count <= '0;
      heartbeat  <= 1'b0;
    end else begin
      beat_count <= beat_count + 3'd1;
      if (beat_count == 3'd7) heartbeat <= ~heartbeat;
    end

  // CROSSING
  logic [1:0] beat_sync;
  logic       beat_last;

  always_ff @(posedge clk_count or negedge rst_count_n)
    if (!rst_count_n) {beat_last, beat_sync} <= '0;
    else              {beat_last, beat_sync} <= {beat_sync[1], beat_sync[0], heartbeat};

  // TIMEOUT
  logic [$clog2(TIMEOUT)-1:0] quiet;

  always_ff @(posedge clk_count or negedge rst_count_n)
    if (!rst_count_n) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else if (beat_sync[1] != beat_last) begin
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else if (quiet == $bits(quiet)'(TIMEOUT - 1)) begin
      ref_lost <= 1'b1;
    end else begin
      quiet    <= quiet + 1'b1;
    end

endmodule
