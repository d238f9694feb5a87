// Counts clk_count edges over a window of clk_logic cycles, or over back-to-back long windows.
module txpll_window #(
  parameter int LONG    = 256,         // clk_logic cycles, a multiple of 8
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
  input  logic       chain,            // long windows follow each other with no lost count
  output logic       idle,
  output logic       done,
  output logic [9:0] count,
  output logic       part_done,        // an eighth of a chained long window has been counted
  output logic [2:0] parts,            // eighths counted in the present long window, 1 to 7
  output logic [9:0] part_count        // count of those eighths
);

  localparam int PART = LONG / 8;

  logic       gate, chained, waiting, awaited_chained;
  logic [7:0] remaining;
  logic [4:0] patience;
  logic [2:0] part, awaited;
  logic [9:0] counted;
  logic       mark;                    // toggles at every window edge
  logic [1:0] mark_sync;
  logic       mark_last;
  logic [9:0] running, held;
  logic       held_toggle;
  logic [1:0] toggle_sync;
  logic       toggle_last;
  logic       result, closing;

  // GATE
  // A chained long window is counted in eighths, each closing on the edge that
  // opens the next, so every clk_count edge falls in exactly one of them. The
  // gate is dropped as soon as chain falls, while a result already due is
  // still awaited.
  assign closing = gate && remaining == 0 && !(chained && !chain);

  always_ff @(posedge clk_logic or negedge rst_seq_n)
    if (!rst_seq_n) begin
      gate      <= 1'b0;
      chained   <= 1'b0;
      remaining <= '0;
      part      <= '0;
      mark      <= 1'b0;
    end else if (gate) begin
      if (chained && !chain) begin
        gate    <= 1'b0;
        chained <= 1'b0;
      end else if (remaining == 0) begin
        mark      <= ~mark;
        gate      <= chained;
        remaining <= 8'(PART - 1);
        part      <= part + 3'd1;
      end else begin
        remaining <= remaining - 8'd1;
      end
    end else if (start && !waiting) begin
      mark      <= ~mark;
      gate      <= 1'b1;
      chained   <= chain;
      part      <= '0;
      remaining <= chain ? 8'(PART - 1) : long_window ? 8'(LONG - 1) : 8'(SHORT - 1);
    end

  // RESULT
  // A stopped oscillator returns no result, so it reads as zero counts.
  assign counted = (awaited == 0 ? 10'd0 : part_count) + (result ? held : 10'd0);

  always_ff @(posedge clk_logic or negedge rst_seq_n)
    if (!rst_seq_n) begin
      waiting         <= 1'b0;
      awaited_chained <= 1'b0;
      awaited         <= '0;
      patience        <= '0;
      done            <= 1'b0;
      count           <= '0;
      part_done       <= 1'b0;
      parts           <= '0;
      part_count      <= '0;
    end else begin
      done      <= 1'b0;
      part_done <= 1'b0;
      if (waiting) begin
        if (result || patience == 0) begin
          waiting <= 1'b0;
          if (!awaited_chained) begin
            done  <= 1'b1;
            count <= result ? held : '0;
          end else if (awaited == 3'd7) begin
            done  <= 1'b1;
            count <= counted;
          end else begin
            part_done  <= 1'b1;
            parts      <= awaited + 3'd1;
            part_count <= counted;
          end
        end else begin
          patience <= patience - 5'd1;
        end
      end
      if (closing) begin
        waiting         <= 1'b1;
        awaited_chained <= chained;
        awaited         <= part;
        patience        <= 5'(TIMEOUT - 1);
      end
    end

  assign idle = !gate && !waiting;

  // COUNTER
  // Each edge of mark ends one interval and opens the next. The edge that sees
  // it is the first of the new interval, so no edge is lost between them.
  always_ff @(posedge clk_count or negedge rst_count_n)
    if (!rst_count_n) begin
      {mark_last, mark_sync} <= '0;
      running     <= '0;
      held        <= '0;
      held_toggle <= 1'b0;
    end else begin
      {mark_last, mark_sync} <= {mark_sync, mark};
      if (mark_sync[1] != mark_last) begin
        held        <= running;
        held_toggle <= ~held_toggle;
        running     <= 10'd1;
      end else if (running != '1) begin
        running <= running + 10'd1;
      end
    end

  // RESULT HANDSHAKE
  // held is read in clk_logic only after held_toggle has passed two flops, and
  // the next mark comes at least an eighth of a long window later, so the
  // paths from held to count are false paths for timing. The toggle of a
  // window's opening edge arrives while nothing is awaited and is passed over.
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) {toggle_last, toggle_sync} <= '0;
    else              {toggle_last, toggle_sync} <= {toggle_sync, held_toggle};

  assign result = waiting && (toggle_sync[1] != toggle_last);

endmodule
