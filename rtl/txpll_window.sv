// Counts clk_count edges over a window of clk_logic cycles.
module txpll_window #(
  parameter int LONG    = 256,         // clk_logic cycles
  parameter int SHORT   = 64,
  parameter int TIMEOUT = 32           // clk_logic cycles to wait for a result
) (
  input  logic       clk_logic,
  input  logic       rst_logic_n,
  input  logic       rst_seq_n,
  input  logic       clk_count,
  input  logic       rst_count_n,
  input  logic       start,
  input  logic       long_window,
  output logic       idle,
  output logic       done,
  output logic [9:0] count
);

  logic       gate, waiting;
  logic [7:0] remaining;
  logic [1:0] gate_sync;
  logic       gate_last;
  logic [9:0] running, held;
  logic       held_toggle;
  logic [1:0] toggle_sync;
  logic       toggle_last;
  logic       result;

  // GATE
  always_ff @(posedge clk_logic or negedge rst_seq_n)
    if (!rst_seq_n) begin
      gate      <= 1'b0;
      waiting   <= 1'b0;
      remaining <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (gate) begin
        if (remaining == 0) begin
          gate      <= 1'b0;
          waiting   <= 1'b1;
          remaining <= 8'(TIMEOUT - 1);
        end else begin
          remaining <= remaining - 8'd1;
        end
      end else if (waiting) begin
        // A stopped oscillator returns no result, so it reads as zero counts.
        if (result || remaining == 0) begin
          waiting <= 1'b0;
          done    <= 1'b1;
          count   <= result ? held : '0;
        end else begin
          remaining <= remaining - 8'd1;
        end
      end else if (start) begin
        gate      <= 1'b1;
        remaining <= long_window ? 8'(LONG - 1) : 8'(SHORT - 1);
      end
    end

  assign idle = !gate && !waiting;

  // COUNTER
  always_ff @(posedge clk_count or negedge rst_count_n)
    if (!rst_count_n) begin
      {gate_last, gate_sync} <= '0;
      running     <= '0;
      held        <= '0;
      held_toggle <= 1'b0;
    end else begin
      {gate_last, gate_sync} <= {gate_sync, gate};
      if (gate_sync[1]) begin
        if (running != '1) running <= running + 10'd1;
      end else if (gate_last) begin
        held        <= running;
        held_toggle <= ~held_toggle;
        running     <= '0;
      end
    end

  // RESULT HANDSHAKE
  // held is read in clk_logic only after held_toggle has passed two flops,
  // so the paths from held to count are false paths for timing.
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) {toggle_last, toggle_sync} <= '0;
    else              {toggle_last, toggle_sync} <= {toggle_sync, held_toggle};

  assign result = waiting && (toggle_sync[1] != toggle_last);

endmodule
