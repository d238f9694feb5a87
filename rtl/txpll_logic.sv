// Start-up logic of the transmit clock PLL.
module txpll_logic (
  input  logic        clk_logic,       // reference / 4, 125 MHz
  input  logic        clk_count,       // feedback / 8, 62.5 MHz (free-running VCO / 256)
  input  logic        rst_n,           // power-on reset, asynchronous assert
  input  logic        amp_high,        // peakdet, asynchronous
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,           // 0x0 CTRL, 0x4 TARGET, 0x8 STATUS, 0xC COUNT
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        bias_en,         // the controls, to lsup at 1.2 V levels
  output logic        vtune_hold,
  output logic        fll_en,
  output logic        ss_en,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        lock,            // status, also readable in STATUS
  output logic        fail,
  output logic        ref_lost,
  output logic [2:0]  state            // RESET 0, BIAS 1, BAND 2, FLL 3, HANDOVER 4, LOCKED 5, FAIL 6, TRIM 7
);

  logic       rst_logic_n, rst_count_n, rst_seq_n;
  logic       enable_pclk, restart_pclk, band_force_pclk, trim_force_pclk;
  logic [3:0] band_value_pclk, trim_value_pclk;
  logic [9:0] target_pclk;
  logic       enable, restart_sync, restart_last, restart, band_force, trim_force;
  logic [3:0] band_value, trim_value;
  logic       amp_high_sync;
  logic [9:0] target;
  logic       window_start, window_long, window_chain, window_idle, window_done;
  logic [9:0] window_count, part_count;
  logic       part_done;
  logic [2:0] parts;
  logic       lol_event, lol_toggle;
  logic       status_lock, status_fail;
  logic [2:0] status_state;
  logic [3:0] status_band, status_trim;
  logic [9:0] status_count;

  // RESETS
  // The sequencer also resets while the reference is lost. Its release waits
  // for clk_logic, which only runs again once the reference has returned.
  txpll_reset_sync logic_reset (.clk(clk_logic), .arst_n(rst_n), .rst_n(rst_logic_n));
  txpll_reset_sync count_reset (.clk(clk_count), .arst_n(rst_n), .rst_n(rst_count_n));
  txpll_reset_sync seq_reset   (.clk(clk_logic), .arst_n(rst_n && !ref_lost), .rst_n(rst_seq_n));

  // WATCHDOG
  txpll_watchdog watchdog (
    .clk_logic, .rst_logic_n, .clk_count, .rst_count_n, .ref_lost
  );

  // CONTROLS INTO CLK_LOGIC
  txpll_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) enable_sync (
    .clk(clk_logic), .rst_n(rst_logic_n), .in(enable_pclk), .out(enable)
  );
  txpll_sync #(.WIDTH(1)) restart_toggle_sync (
    .clk(clk_logic), .rst_n(rst_logic_n), .in(restart_pclk), .out(restart_sync)
  );
  txpll_sync #(.WIDTH(20), .RESET_VALUE({1'b0, 4'd0, 1'b0, 4'd0, 10'd128})) field_sync (
    .clk(clk_logic), .rst_n(rst_logic_n),
    .in({trim_force_pclk, trim_value_pclk, band_force_pclk, band_value_pclk, target_pclk}),
    .out({trim_force, trim_value, band_force, band_value, target})
  );

  // AMPLITUDE DETECTOR
  txpll_sync #(.WIDTH(1)) amp_high_sync_flops (
    .clk(clk_logic), .rst_n(rst_logic_n), .in(amp_high), .out(amp_high_sync)
  );

  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) restart_last <= 1'b0;
    else              restart_last <= restart_sync;

  assign restart = restart_sync != restart_last;

  // BIAS ENABLE
  // bias_en stays out of the ref_lost reset. The watchdog runs on the
  // oscillator, which needs its bias to see the reference return.
  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) bias_en <= 1'b0;
    else              bias_en <= enable;

  // WINDOW COUNTER
  txpll_window window (
    .clk_logic, .rst_logic_n, .rst_seq_n, .clk_count, .rst_count_n,
    .start(window_start), .long_window(window_long), .chain(window_chain),
    .idle(window_idle), .done(window_done), .count(window_count),
    .part_done, .parts, .part_count
  );

  // SEQUENCER
  txpll_sequencer sequencer (
    .clk_logic, .rst_logic_n, .rst_seq_n, .enable, .restart, .band_force, .band_value,
    .trim_force, .trim_value, .target, .amp_high(amp_high_sync),
    .window_idle, .window_done, .window_count, .part_done, .parts, .part_count,
    .window_start, .window_long, .window_chain,
    .vtune_hold, .fll_en, .ss_en, .band, .trim, .lock, .fail, .lol_event, .state
  );

  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n)   lol_toggle <= 1'b0;
    else if (lol_event) lol_toggle <= ~lol_toggle;

  // STATUS INTO PCLK
  txpll_handshake #(.WIDTH(23)) status_handshake (
    .source_clk(clk_logic), .source_rst_n(rst_logic_n),
    .source_data({window_count, trim, band, state, fail, lock}),
    .target_clk(pclk), .target_rst_n(presetn),
    .target_data({status_count, status_trim, status_band, status_state, status_fail, status_lock})
  );

  // REGISTERS
  txpll_apb registers (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .status_lock, .status_fail, .status_state, .status_band, .status_trim, .status_count,
    .lol_toggle, .ref_lost,
    .enable(enable_pclk), .restart_toggle(restart_pclk), .band_force(band_force_pclk),
    .band_value(band_value_pclk), .trim_force(trim_force_pclk), .trim_value(trim_value_pclk),
    .target(target_pclk)
  );

endmodule
