`timescale 1ps/1fs

module logic_tb;

  localparam real STEP_PS     = 100.0;
  localparam real AMPLITUDE_V = 0.4;   // held slope, cancels out of the pump charge
  localparam real PCLK_PS     = 10000.0;
  localparam real REF_PS      = 2000.0;  // 500 MHz
  localparam int  LOCK_CYCLES = 20000;   // reference cycles allowed for a start, 40 us
  localparam int  HOLD_CYCLES = 2500;    // lock held in every case but normal, at least 1500 + 1000
  localparam real WINDOW_PS   = 1024 * REF_PS;   // long window, 256 clk_logic cycles
  localparam int  HELD_CYCLES = 17 * 1024;      // one long window past the 16 after which a loss is not counted

  // An unreachable start must end in FAIL within this many reference cycles of reset release: 12,500
  // to the first lock, two locks that the summed windows clear within (3/e + 1/8) long windows and
  // 0.1 us each (12,983 cycles for e = 0.24, 30 MHz), and a relock of FLL settling, two short windows,
  // HANDOVER and one long window (2,500 cycles).
  localparam int  UNREACHABLE_CYCLES = 41000;
  localparam int  UNREACHABLE_LOCKS  = 2;       // two failed attempts at code 0 leave the bank

  localparam logic [2:0] RESET = 3'd0, BIAS = 3'd1, BAND = 3'd2, FLL = 3'd3,
                         HANDOVER = 3'd4, LOCKED = 3'd5, FAIL = 3'd6, TRIM = 3'd7;

  localparam logic [3:0] CTRL = 4'h0, TARGET = 4'h4, STATUS = 4'h8, COUNT = 4'hC;

  // MODEL PARAMETERS AT TT
  real f_code0_ghz      = 17.194;   // vco bench, between its 1.0 and 1.5 V points
  real f_code15_ghz     = 14.511;
  real kvco_mhz_per_v   = 417.0;
  real kss_ua_per_rad   = 4.53;    // detector block bench
  real lock_phase_ps    = -13.8;
  real r1_kohm          = 4.0;
  real c1_pf            = 45.0;
  real c2_pf            = 1.8;
  real dz_pump_ua       = 186.0;   // dzpump block bench, UP and DN within 1 uA
  real dead_zone_ps     = 540.0;
  real bias_start_ns    = 200.0;
  real vdda_v           = 2.5;
  real divider_delay_ps = 250.0;

  // Provisional amplitude and trip at tt, to be replaced by the fit of the vco bench's trim sweep
  real amp_trim0_band8_v  = 0.120;
  real amp_slope_per_trim = 0.045;
  real amp_slope_per_band = -0.01;
  real amp_trip_v         = 0.155;
  real peakdet_settle_ns  = 40.0;

  string case_name      = "all";

  // BENCH STATE
  int    failures = 0;
  int    cases = 0;
  int    case_failures;
  string current_case = "none";
  real   release_ps;
  real   lock_rise_ps;
  int    target_count;
  bit    expect_locked;      // lock must hold from here on
  bit    expect_reference;   // ref_lost must stay low
  bit    trim_forced;        // CTRL forces the trim code
  int    trim_forced_value;

  // NETS
  logic        ref_run = 1'b0;
  real         ref_period_ps = REF_PS;
  real         delay_ps;
  logic        ref_clk, clk_logic, clk_count, fb, fb_raw, count_raw;
  logic        bias_good, up, dn, pulse;
  real         vtune, phase, phase_time_ps, frequency_ghz, hold, charge_fll, charge_ss;
  real         case_amp_v;   // amplitude at trim 0 and band 8 in the present case
  real         amplitude_v;
  logic        amp_high;

  logic        rst_n, presetn;
  logic        pclk = 1'b0;
  `include "txpll_logic_signals.svh"

  always #(PCLK_PS / 2.0) pclk = ~pclk;

  // DESIGN
  txpll_logic dut (
    .clk_logic, .clk_count, .rst_n, .amp_high, .pclk, .presetn, .psel, .penable, .pwrite, .paddr,
    .pwdata, .prdata, .pready, .pslverr, .bias_en, .vtune_hold, .fll_en, .ss_en, .band, .trim,
    .lock, .fail, .ref_lost, .state
  );

  // BLOCK MODELS
  ref_rnm reference (.run(ref_run), .period_ps(ref_period_ps), .ref_clk);

  div4_rnm div4 (.in(ref_clk), .out(clk_logic));

  bias_rnm bias (.bias_en, .bias_start_ns, .bias_good);

  vco_rnm #(.STEP_PS(STEP_PS)) vco (
    .bias_good, .band, .trim, .vtune, .vdda(vdda_v), .f_code0_ghz, .f_code15_ghz, .kvco_mhz_per_v,
    .amp_trim0_band8_v(case_amp_v), .amp_slope_per_trim, .amp_slope_per_band,
    .phase, .phase_time_ps, .frequency_ghz, .amplitude_v, .fb_raw, .count_raw
  );

  peakdet_rnm peakdet (.amplitude_v, .trip_v(amp_trip_v), .settle_ns(peakdet_settle_ns), .amp_high);

  divchain_rnm divchain (.fb_in(fb_raw), .count_in(count_raw), .delay_ps, .fb, .clk_count);

  pfd_rnm pfd (.ref_clk, .fb, .up, .dn);

  dzpump_rnm #(.STEP_PS(STEP_PS)) dzpump (
    .up, .dn, .fll_en, .vtune_hold, .bias_good, .vtune, .vdda(vdda_v), .pump_ua(dz_pump_ua),
    .dead_zone_ps, .charge(charge_fll)
  );

  sspd_rnm sspd (
    .ref_clk, .bias_good, .phase, .phase_time_ps, .frequency_ghz, .amplitude_v(AMPLITUDE_V),
    .lock_phase_ps, .hold, .pulse
  );

  gmpump_rnm gmpump (
    .pulse, .ss_en, .bias_good, .hold, .amplitude_v(AMPLITUDE_V), .kss_ua_per_rad, .vtune,
    .vdda(vdda_v), .charge(charge_ss)
  );

  lpf_rnm #(.STEP_PS(STEP_PS)) lpf (
    .charge_fll, .charge_ss, .r1_kohm, .c1_pf, .c2_pf, .vtune
  );

  // HELPERS
  function automatic string state_name(input logic [2:0] code);
    case (code)
      RESET:    return "RESET";
      BIAS:     return "BIAS";
      BAND:     return "BAND";
      FLL:      return "FLL";
      HANDOVER: return "HANDOVER";
      LOCKED:   return "LOCKED";
      FAIL:     return "FAIL";
      TRIM:     return "TRIM";
      default:  return "UNKNOWN";
    endcase
  endfunction

  function automatic real now_us();
    return $realtime * 1.0e-6;
  endfunction

  // A check that stays false repeats every clk_logic cycle, so only the first 20 of a case print
  task automatic miss(input string message);
    failures++;
    case_failures++;
    if (case_failures <= 20)
      $display("miss in %s at %0.3f us: %s", current_case, now_us(), message);
  endtask

  `include "bank.svh"

  function automatic real code_ghz(input int code);
    return bank_ghz(f_code0_ghz, f_code15_ghz, code);
  endfunction

  // Reach of the varactor inside the pump compliance (0.5 V from each rail)
  function automatic real reach_ghz();
    return kvco_mhz_per_v * 1.0e-3 * (vdda_v / 2.0 - 0.5);
  endfunction

  // Largest trim code whose amplitude at a band code does not trip peakdet, or 0 if every code trips
  function automatic int expected_trim(input int code);
    real amplitude;
    expected_trim = 0;
    for (int trial = 0; trial < 16; trial++) begin
      amplitude = case_amp_v * (1.0 + amp_slope_per_trim * trial) * (1.0 + amp_slope_per_band * (code - 8));
      if (amplitude <= amp_trip_v)
        expected_trim = trial;
    end
  endfunction

  // APB
  `include "apb_master.svh"

  // TIME IN EACH STATE
  real        state_ps [0:7];
  real        state_since_ps;
  logic [2:0] sequence_order [8] = '{RESET, BIAS, TRIM, BAND, FLL, HANDOVER, LOCKED, FAIL};
  logic [2:0] state_last;

  always @(state) begin
    if ((^state_last) !== 1'bx)
      state_ps[state_last] += $realtime - state_since_ps;
    state_since_ps = $realtime;
    state_last = state;
  end

  task automatic clear_state_times;
    foreach (state_ps[code])
      state_ps[code] = 0.0;
    state_since_ps = $realtime;
    state_last = state;
  endtask

  task automatic print_state_times;
    if ((^state_last) !== 1'bx)
      state_ps[state_last] += $realtime - state_since_ps;
    state_since_ps = $realtime;
    foreach (sequence_order[index])
      if (state_ps[sequence_order[index]] > 0.0)
        $display("state %s %0.2f us", state_name(sequence_order[index]),
                 state_ps[sequence_order[index]] * 1.0e-6);
  endtask

  // CLK_COUNT EDGES PER CLK_LOGIC CYCLE
  // The bench keeps its own count, so the handover check does not trust the design's counter.
  // The design's window is delayed by its synchronisers, so windows ending up to LAG cycles
  // before ss_en rises are accepted.
  localparam int LAG = 24;
  int unsigned count_edges = 0;
  int unsigned count_history [0:127];
  int unsigned logic_cycles = 0;

  always @(posedge clk_count) count_edges++;

  always @(posedge clk_logic) begin
    count_history[logic_cycles % 128] = count_edges;
    logic_cycles++;
  end

  function automatic bit short_window_hit();
    int unsigned last, edges;
    for (int lag = 0; lag <= LAG; lag++) begin
      last = logic_cycles - 1 - lag;
      edges = count_history[last % 128] - count_history[(last - 64) % 128];
      if (edges + 1 >= target_count / 4 && edges <= target_count / 4 + 1)
        return 1'b1;
    end
    return 1'b0;
  endfunction

  // ASSERTIONS
  // Unknown bits are found by reduction, because $isunknown of a concatenation misreads in Icarus.
  // Checked half a clk_logic cycle after each edge, where state and controls have settled.
  logic ss_en_last = 1'b0;
  logic [2:0] state_before = RESET;
  `include "trim_sampler.svh"

  always @(negedge clk_logic) if (rst_n) begin
    assert ((^{state, lock, fail, vtune_hold, fll_en, ss_en, band, trim, ref_lost}) !== 1'bx)
      else miss($sformatf("unknown output, state %b lock %b fail %b vtune_hold %b fll_en %b ss_en %b band %b trim %b ref_lost %b",
                          state, lock, fail, vtune_hold, fll_en, ss_en, band, trim, ref_lost));
    assert (!lock || state == LOCKED) else miss($sformatf("lock in %s", state_name(state)));
    assert (!lock || !fll_en) else miss("fll_en high with lock");
    assert (!fail || state == FAIL) else miss($sformatf("fail in %s", state_name(state)));
    assert (!vtune_hold || !(state == FLL || state == HANDOVER || state == LOCKED))
      else miss($sformatf("vtune_hold high in %s", state_name(state)));
    assert (vtune_hold || !(state == TRIM || state == BAND || state == FAIL))
      else miss($sformatf("vtune_hold low in %s", state_name(state)));
    assert (!fll_en || state == FLL || state == HANDOVER || state == LOCKED)
      else miss($sformatf("fll_en high in %s", state_name(state)));
    assert (!ss_en || state == HANDOVER || state == LOCKED)
      else miss($sformatf("ss_en high in %s", state_name(state)));

    // Handover
    if (ss_en && !ss_en_last) begin
      assert (state == HANDOVER && state_before == FLL)
        else miss($sformatf("ss_en rose in %s after %s", state_name(state), state_name(state_before)));
      assert (short_window_hit())
        else miss($sformatf("ss_en rose with no short window within 1 of %0d", target_count / 4));
    end

    if (expect_locked)
      assert (lock && state == LOCKED && !fll_en) else miss("lock lost");
    if (expect_reference)
      assert (!ref_lost) else miss("ref_lost with the reference running");

    // The trim moves the amplitude and with it the detector gain, so it stays put in lock
    if (trim !== trim_before)
      assert (!ss_en && !ss_en_before)
        else miss($sformatf("trim moved from %0d to %0d with ss_en high", trim_before, trim));

    ss_en_last = ss_en;
    if (state != state_before && (^state) !== 1'bx)
      state_before = state;
  end

  always @(posedge lock) lock_rise_ps = $realtime;

  // Tank cycles at the present time, from the oscillator's integrated phase
  function automatic real tank_cycles();
    return phase + frequency_ghz * 1.0e-3 * ($realtime - phase_time_ps);
  endfunction

  // PHASE LOCK
  // Error of each rising reference edge against the lock point, from the oscillator's own phase
  real edge_error_ps = 0.0;
  real phase_lock_ps = -1.0;   // start of the run of edges within 1 ps

  always @(posedge ref_clk) begin : edge_error
    real edge_ps, cycles;
    edge_ps = $realtime;
    #(0.002);
    if (frequency_ghz > 0.0) begin
      cycles = phase + frequency_ghz * 1.0e-3 * (edge_ps - phase_time_ps - lock_phase_ps);
      edge_error_ps = (cycles - $floor(cycles) - 0.5) / (frequency_ghz * 1.0e-3);
    end else
      edge_error_ps = 1.0e3;
    if ($abs(edge_error_ps) >= 1.0)
      phase_lock_ps = -1.0;
    else if (phase_lock_ps < 0.0)
      phase_lock_ps = edge_ps;
  end

  // CASE STEPS
  task automatic start_case(input string name, input real period_ps, input int target,
                            input real amplitude_scale = 1.0);
    current_case = name;
    case_failures = 0;
    expect_locked = 1'b0;
    expect_reference = 1'b0;
    trim_forced = 1'b0;
    target_count = target;
    $display("case %s", name);

    // Reset starts from unknown in the first case, so the asynchronous resets see an edge
    #(1.0);
    rst_n = 1'b0;
    presetn = 1'b0;
    ref_run = 1'b0;
    delay_ps = divider_delay_ps;

    // Each case starts from the same model state on a whole microsecond, so a case run alone
    // repeats its run inside all. The first 10 ns let the last divider edges land.
    #(10000.0);
    #($ceil($realtime / 1.0e6) * 1.0e6 - $realtime);
    vco.preset();
    div4.preset();
    pfd.preset();
    lpf.preset(0.0);
    ref_period_ps = period_ps;
    case_amp_v = amplitude_scale * amp_trim0_band8_v;
    ref_run = 1'b1;
    #(100000.0);

    presetn = 1'b1;
    if (target != 128)
      apb_write(TARGET, 32'(target));
    @(posedge clk_logic);
    #(1000.0);
    rst_n = 1'b1;
    release_ps = $realtime;
    state_before = RESET;
    clear_state_times();
  endtask

  task automatic end_case;
    print_state_times();
    expect_locked = 1'b0;
    expect_reference = 1'b0;
    cases++;
    if (case_failures == 0)
      $display("case %s passed", current_case);
    else
      $display("case %s failed %0d checks", current_case, case_failures);
  endtask

  // Waits a number of nominal reference cycles for lock or fail, looking every 10 ns
  task automatic wait_lock(input int cycles, output bit locked);
    real deadline_ps;
    deadline_ps = $realtime + cycles * REF_PS;
    while (lock !== 1'b1 && $realtime < deadline_ps)
      #(10000.0);
    locked = (lock === 1'b1);
    if (!locked)
      miss($sformatf("no lock within %0d reference cycles, left in %s at band %0d, vtune %0.3f V, tank %0.4f GHz",
                     cycles, state_name(state), band, vtune, frequency_ghz));
  endtask

  task automatic wait_fail(input int cycles, output bit failed);
    real deadline_ps;
    deadline_ps = $realtime + cycles * REF_PS;
    while (fail !== 1'b1 && $realtime < deadline_ps)
      #(10000.0);
    failed = (fail === 1'b1);
    if (!failed)
      miss($sformatf("no fail within %0d reference cycles, left in %s at band %0d, vtune %0.3f V, tank %0.4f GHz",
                     cycles, state_name(state), band, vtune, frequency_ghz));
  endtask

  // Holds lock for a number of reference cycles and then asks for every reference edge from 1500
  // cycles after lock to the end within 1 ps of the lock point. The lock bit only bounds the count
  // to 1 in 128, so a tank that pulls in later than that is counted as a false lock.
  task automatic hold_lock(input int cycles, output bit phase_locked);
    logic [31:0] status;
    int          wanted;

    expect_locked = 1'b1;
    expect_reference = 1'b1;
    #(cycles * ref_period_ps);
    expect_locked = 1'b0;
    expect_reference = 1'b0;

    $display("after %0d cycles in lock, band %0d, vtune %0.4f V, tank %0.5f GHz, edge %0.3f ps from the lock point",
             cycles, band, vtune, frequency_ghz, edge_error_ps);
    if (phase_lock_ps < 0.0)
      $display("no phase lock");
    else if (phase_lock_ps < lock_rise_ps)
      $display("phase lock %0.3f us before lock", (lock_rise_ps - phase_lock_ps) * 1.0e-6);
    else
      $display("phase lock %0.3f us after lock", (phase_lock_ps - lock_rise_ps) * 1.0e-6);
    phase_locked = phase_lock_ps >= 0.0 && phase_lock_ps - lock_rise_ps <= 1500.0 * ref_period_ps;
    assert (phase_locked) else miss("false lock, no phase lock from 1500 reference cycles after lock");

    wanted = trim_forced ? trim_forced_value : expected_trim(band);
    $display("trim %0d, amplitude %0.4f V against a trip of %0.4f V, %0d expected",
             trim, amplitude_v, amp_trip_v, wanted);
    assert (trim == wanted) else miss($sformatf("trim %0d in lock, %0d expected", trim, wanted));

    apb_read(STATUS, status);
    assert (status[0] && !status[1] && !status[2] && !status[3] && status[6:4] == LOCKED
            && status[11:8] == band && status[15:12] == trim)
      else miss($sformatf("STATUS reads %04h in lock", status[15:0]));
    apb_read(COUNT, status);
    assert (status[9:0] + 1 >= target_count && status[9:0] <= target_count + 1)
      else miss($sformatf("COUNT reads %0d in lock", status[9:0]));
  endtask

  // CASES
  // cold_start_us is left out after a false lock, so that a bench reading it fails
  task automatic case_normal;
    bit locked, phase_locked;
    start_case("normal", REF_PS, 128);
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      hold_lock(25000, phase_locked);
      if (phase_locked)
        $display("cold_start_us = %0.3f", (lock_rise_ps - release_ps) * 1.0e-6);
    end
    end_case();
  endtask

  // The reference stops in lock. The watchdog must flag it, the sequencer must drop to a state that
  // holds vtune, and the sequence must start again once the reference returns.
  task automatic case_ref_lost;
    bit locked, phase_locked;
    real stop_ps, back_ps;
    logic [31:0] status;

    start_case("ref_lost", REF_PS, 128);
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      hold_lock(HOLD_CYCLES, phase_locked);
      ref_run = 1'b0;
      stop_ps = $realtime;
      fork
        begin
          wait (ref_lost === 1'b1);
          $display("ref_lost %0.3f us after the reference stopped", ($realtime - stop_ps) * 1.0e-6);
        end
        #(1500 * REF_PS);
      join_any
      disable fork;
      assert (ref_lost === 1'b1) else miss("ref_lost not raised within 1500 reference cycles");
      #(100000.0);
      assert (!lock && vtune_hold && !fll_en && !ss_en && state == RESET)
        else miss($sformatf("with ref_lost, lock %b vtune_hold %b fll_en %b ss_en %b in %s",
                            lock, vtune_hold, fll_en, ss_en, state_name(state)));
      apb_read(STATUS, status);
      assert (status[3] && !status[0]) else miss($sformatf("STATUS reads %03h with ref_lost", status[11:0]));

      #(1500 * REF_PS);
      ref_run = 1'b1;
      back_ps = $realtime;
      wait_lock(LOCK_CYCLES, locked);
      if (locked) begin
        $display("relock %0.3f us after the reference returned", (lock_rise_ps - back_ps) * 1.0e-6);
        hold_lock(HOLD_CYCLES, phase_locked);
      end
    end
    end_case();
  endtask

  // TARGET is set on the first harmonic whose long count lies more than 2 above what code 0 reaches
  // inside the pump compliance. The sequencer must end in FAIL, stay there, and lock again after a
  // restart.
  task automatic case_beyond;
    bit failed, locked, phase_locked;
    int harmonic;
    logic [31:0] status;

    harmonic = $rtoi($floor((code_ghz(0) + reach_ghz()) * REF_PS * 1.0e-3 + 0.5)) + 1;
    start_case("beyond", REF_PS, 4 * harmonic);
    $display("target %0d counts, %0.2f GHz, code 0 reaches %0.3f GHz",
             4 * harmonic, harmonic * 1.0e3 / REF_PS, code_ghz(0) + reach_ghz());
    wait_fail(2 * LOCK_CYCLES, failed);
    if (failed) begin
      assert (lock_rise_ps < release_ps) else miss("lock on a target beyond the bank");
      #(HOLD_CYCLES * REF_PS);
      assert (fail && state == FAIL && vtune_hold && !fll_en && !ss_en && !lock)
        else miss("FAIL not held");
      apb_read(STATUS, status);
      assert (status[2] && !status[0] && status[6:4] == FAIL)
        else miss($sformatf("STATUS reads %03h in FAIL", status[11:0]));

      target_count = 128;
      apb_write(TARGET, 32'd128);
      apb_write(CTRL, 32'h3);
      wait_lock(LOCK_CYCLES, locked);
      if (locked)
        hold_lock(HOLD_CYCLES, phase_locked);
    end
    end_case();
  endtask

  // No harmonic of 500 MHz lies where only code 0 reaches, so the reference moves until 32 times
  // its frequency sits between the tops of codes 1 and 0.
  task automatic case_code0;
    bit locked, phase_locked;
    real wanted_ghz;
    wanted_ghz = (code_ghz(0) + code_ghz(1)) / 2.0 + reach_ghz();
    start_case("code0", 32.0e3 / wanted_ghz, 128);
    $display("target %0.4f GHz, code 1 reaches %0.4f GHz", wanted_ghz, code_ghz(1) + reach_ghz());
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      assert (band == 4'd0) else miss($sformatf("locked on band %0d", band));
      hold_lock(HOLD_CYCLES, phase_locked);
    end
    end_case();
  endtask

  // The lower edge of the bank, code 15 with vtune 0.1 V inside the pump compliance
  task automatic case_edge;
    bit locked, phase_locked;
    real wanted_ghz;
    wanted_ghz = code_ghz(15) - reach_ghz() + kvco_mhz_per_v * 1.0e-4;
    start_case("edge", 32.0e3 / wanted_ghz, 128);
    $display("target %0.4f GHz, code 15 reaches down to %0.4f GHz", wanted_ghz, code_ghz(15) - reach_ghz());
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      assert (band == 4'd15) else miss($sformatf("locked on band %0d", band));
      hold_lock(HOLD_CYCLES, phase_locked);
    end
    end_case();
  endtask

  // The divider chain slows by 100 ps after lock, 1 ps every 50 reference cycles
  task automatic case_drift;
    bit locked, phase_locked;
    start_case("drift", REF_PS, 128);
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      expect_locked = 1'b1;
      expect_reference = 1'b1;
      repeat (100) begin
        #(50 * REF_PS);
        delay_ps += 1.0;
      end
      $display("divider delay %0.1f ps", delay_ps);
      hold_lock(2 * HOLD_CYCLES, phase_locked);
    end
    end_case();
  endtask

  // The trim must settle on the largest code that does not trip at the band of lock. The tt
  // amplitude puts the search and the check on different codes, a lower one (as at slow) asks for a
  // higher code, and the lowest leaves the walk at its bound of 15. The first case then forces a
  // code through CTRL, where neither the search nor the check may run.
  task automatic case_trim(input string name, input real amplitude_scale, input bit forcing);
    bit locked, phase_locked, searched;
    start_case(name, REF_PS, 128, amplitude_scale);
    $display("amplitude at trim 0 and band 8 %0.4f V, trip %0.4f V, search at band 8 expects %0d",
             case_amp_v, amp_trip_v, expected_trim(8));
    wait_lock(LOCK_CYCLES, locked);
    if (locked) begin
      hold_lock(HOLD_CYCLES, phase_locked);
      if (forcing) begin
        trim_forced = 1'b1;
        trim_forced_value = (expected_trim(band) + 8) % 16;
        apb_write(CTRL, 32'h103 | (32'(trim_forced_value) << 12));
        #(100000.0);
        searched = 1'b0;
        fork
          begin
            wait (state == TRIM);
            searched = 1'b1;
          end
          wait_lock(LOCK_CYCLES, locked);
        join_any
        disable fork;
        assert (!searched) else miss("TRIM entered with the trim forced");
        if (locked && !searched) begin
          assert (trim == trim_forced_value)
            else miss($sformatf("trim %0d with %0d forced", trim, trim_forced_value));
          hold_lock(HOLD_CYCLES, phase_locked);
        end
        apb_write(CTRL, 32'h1);
      end
    end
    end_case();
  endtask

  // A start whose target no code can hold must end in FAIL within UNREACHABLE_CYCLES reference
  // cycles, with at most two locks, each cleared within the bound of the summed windows, 3/e + 1/8
  // long windows and 0.1 us for a tank e counts a window off. A lock still held at the end of the
  // watch is followed for up to 13,000 more cycles, so that its bound is checked.
  task automatic unreachable_start;
    bit   failed;
    int   handovers, locks;
    real  deadline_ps, follow_ps, rise_ps, rise_cycles, offset_counts, bound_ps;
    logic [31:0] status;

    deadline_ps = release_ps + UNREACHABLE_CYCLES * ref_period_ps;
    follow_ps = 13000 * ref_period_ps;
    handovers = 0;
    locks = 0;
    fork
      while (fail !== 1'b1 && ($realtime < deadline_ps || lock === 1'b1) && $realtime < deadline_ps + follow_ps)
        #(10000.0);
      forever @(posedge ss_en) handovers++;
      forever begin
        @(posedge lock);
        rise_ps = $realtime;
        rise_cycles = tank_cycles();
        locks++;
        @(negedge lock);
        offset_counts = (tank_cycles() - rise_cycles) / ($realtime - rise_ps) * 4.0 * ref_period_ps - target_count;
        bound_ps = (3.0 / $abs(offset_counts) + 0.125) * 1024.0 * ref_period_ps + 100000.0;
        $display("lock at %0.3f us held %0.3f us on band %0d, tank %0.3f counts a window from the target, bound %0.3f us, %s after it",
                 (rise_ps - release_ps) * 1.0e-6, ($realtime - rise_ps) * 1.0e-6, band, offset_counts, bound_ps * 1.0e-6,
                 state_name(state));
        assert ($realtime - rise_ps <= bound_ps) else miss("lock held beyond the bound of the summed windows");
      end
    join_any
    disable fork;

    failed = fail === 1'b1;
    $display("%0d handovers and %0d locks, %s at %0.3f us (%0.0f reference cycles) on band %0d", handovers, locks,
             state_name(state), ($realtime - release_ps) * 1.0e-6, ($realtime - release_ps) / ref_period_ps, band);
    if (lock === 1'b1)
      miss("lock still held at the end of the watch");
    else if (!failed)
      miss($sformatf("no FAIL within %0d reference cycles", UNREACHABLE_CYCLES));
    assert (locks <= UNREACHABLE_LOCKS) else miss($sformatf("%0d locks before FAIL", locks));
    if (failed) begin
      #(HOLD_CYCLES * REF_PS);
      assert (fail && state == FAIL && vtune_hold && !fll_en && !ss_en && !lock) else miss("FAIL not held");
      apb_read(STATUS, status);
      assert (status[2] && !status[0] && status[6:4] == FAIL)
        else miss($sformatf("STATUS reads %03h in FAIL", status[11:0]));
    end
  endtask

  // TARGET on the first harmonic above code 0's tank with vtune at vdda/2. The frequency loop still
  // aims at 32 times the reference, so the tank at code 0 can pass a short window against TARGET/4
  // and then fail the long one.
  task automatic case_harmonic;
    int harmonic;
    harmonic = $rtoi($floor(code_ghz(0) * REF_PS * 1.0e-3)) + 1;
    start_case("harmonic", REF_PS, 4 * harmonic);
    $display("target %0d counts, %0.2f GHz, code 0 %0.3f GHz at vdda/2 and %0.3f GHz at the pump compliance",
             4 * harmonic, harmonic * 1.0e3 / REF_PS, code_ghz(0), code_ghz(0) + reach_ghz());
    unreachable_start();
    end_case();
  endtask

  // The reference moves until 32 times its frequency lies 30 MHz above what code 0 reaches inside the
  // pump compliance, 0.24 counts a long window, which a window within 1 accepts. Only the summed
  // windows can see that the tank never gets there.
  task automatic case_reach;
    real wanted_ghz;
    wanted_ghz = code_ghz(0) + reach_ghz() + 0.03;
    start_case("reach", 32.0e3 / wanted_ghz, 128);
    $display("target %0.4f GHz, code 0 reaches %0.4f GHz", wanted_ghz, code_ghz(0) + reach_ghz());
    unreachable_start();
    end_case();
  endtask

  // The tank of every band code moves by the same share, so the lock code moves by step_mhz at a
  // fixed vtune
  task automatic step_tank(input real step_mhz);
    real scale;
    scale = 1.0 + step_mhz * 1.0e-3 / code_ghz(band);
    f_code0_ghz *= scale;
    f_code15_ghz *= scale;
  endtask

  // Steps the tank at a place in a long window of LOCKED and asks for lock cleared, lol set and FLL
  // within four long windows
  task automatic lose_lock(input real step_mhz, input real place);
    real step_ps, step_cycles, loss_ps, offset_counts;
    logic [31:0] status, count;

    @(dut.window.mark);
    #(place * WINDOW_PS);
    step_ps = $realtime;
    step_tank(step_mhz);
    #(0.001);
    step_cycles = tank_cycles();
    while (lock === 1'b1 && $realtime < step_ps + 6.0 * WINDOW_PS)
      #(1000.0);
    if (lock === 1'b1) begin
      miss($sformatf("lock held 6 long windows after a step of %0.0f MHz", step_mhz));
      return;
    end
    loss_ps = $realtime;
    offset_counts = (tank_cycles() - step_cycles) / (loss_ps - step_ps) * 4.0 * ref_period_ps - target_count;
    apb_read(COUNT, count);
    #(200000.0);
    apb_read(STATUS, status);
    $display("step of %0.0f MHz at %0.2f of a window, tank %0.3f counts a window off, last window %0d, lock cleared %0.3f us (%0.2f windows) later",
             step_mhz, place, offset_counts, count[9:0], (loss_ps - step_ps) * 1.0e-6, (loss_ps - step_ps) / WINDOW_PS);
    assert (loss_ps - step_ps <= 4.0 * WINDOW_PS)
      else miss($sformatf("lock cleared %0.2f windows after a step of %0.0f MHz at %0.2f of a window",
                          (loss_ps - step_ps) / WINDOW_PS, step_mhz, place));
    assert (status[1] && !status[0] && status[6:4] == FLL && fll_en)
      else miss($sformatf("STATUS reads %03h and fll_en %b after the loss", status[11:0], fll_en));
  endtask

  // The model oscillator steps 100 MHz up in lock, as a supply step would move it, which every long
  // window reads as 128 or 129. The summed windows must clear lock within four windows, and the
  // sequence must lock again on the moved tank. The step is then undone in lock, and the loss must
  // be seen again. Each pair of steps lands at another place in its window, because the counter can
  // lose a count of the sum and the last window before the loss may hold only part of the error.
  // Every step comes after lock has passed 16 long windows, so no loss is a failed attempt at the
  // code, and each relock must come on the code of the first lock with fail low.
  task automatic case_offset;
    bit   locked, phase_locked;
    real  code0_ghz, code15_ghz;
    logic [3:0] code;
    code0_ghz = f_code0_ghz;
    code15_ghz = f_code15_ghz;
    start_case("offset", REF_PS, 128);
    wait_lock(LOCK_CYCLES, locked);
    code = band;
    if (locked)
      hold_lock(HELD_CYCLES, phase_locked);
    for (int place = 0; place < 4 && locked; place++)
      for (int sign = 1; sign >= -1 && locked; sign -= 2) begin
        lose_lock(sign * 100.0, place * 0.25);
        wait_lock(LOCK_CYCLES, locked);
        if (locked) begin
          assert (band == code && !fail) else miss($sformatf("relock on band %0d with fail %b, first lock on %0d", band, fail, code));
          apb_write(STATUS, 32'h2);
          hold_lock(HELD_CYCLES, phase_locked);
        end
      end
    f_code0_ghz = code0_ghz;
    f_code15_ghz = code15_ghz;
    end_case();
  endtask

  // MAIN
  initial begin
    void'($value$plusargs("f_code0_ghz=%f", f_code0_ghz));
    void'($value$plusargs("f_code15_ghz=%f", f_code15_ghz));
    void'($value$plusargs("kvco_mhz_per_v=%f", kvco_mhz_per_v));
    void'($value$plusargs("kss_ua_per_rad=%f", kss_ua_per_rad));
    void'($value$plusargs("lock_phase_ps=%f", lock_phase_ps));
    void'($value$plusargs("r1_kohm=%f", r1_kohm));
    void'($value$plusargs("c1_pf=%f", c1_pf));
    void'($value$plusargs("c2_pf=%f", c2_pf));
    void'($value$plusargs("dz_pump_ua=%f", dz_pump_ua));
    void'($value$plusargs("dead_zone_ps=%f", dead_zone_ps));
    void'($value$plusargs("bias_start_ns=%f", bias_start_ns));
    void'($value$plusargs("vdda_v=%f", vdda_v));
    void'($value$plusargs("divider_delay_ps=%f", divider_delay_ps));
    void'($value$plusargs("amp_trim0_band8_v=%f", amp_trim0_band8_v));
    void'($value$plusargs("amp_slope_per_trim=%f", amp_slope_per_trim));
    void'($value$plusargs("amp_slope_per_band=%f", amp_slope_per_band));
    void'($value$plusargs("amp_trip_v=%f", amp_trip_v));
    void'($value$plusargs("peakdet_settle_ns=%f", peakdet_settle_ns));
    void'($value$plusargs("case=%s", case_name));
    delay_ps = divider_delay_ps;

    if (case_name == "normal" || case_name == "all") case_normal();
    if (case_name == "ref_lost" || case_name == "all") case_ref_lost();
    if (case_name == "beyond" || case_name == "all") case_beyond();
    if (case_name == "harmonic" || case_name == "all") case_harmonic();
    if (case_name == "reach" || case_name == "all") case_reach();
    if (case_name == "code0" || case_name == "all") case_code0();
    if (case_name == "edge" || case_name == "all") case_edge();
    if (case_name == "drift" || case_name == "all") case_drift();
    if (case_name == "offset" || case_name == "all") case_offset();
    if (case_name == "trim" || case_name == "all") case_trim("trim", 1.0, 1'b1);
    if (case_name == "trim_low" || case_name == "all") case_trim("trim_low", 0.8, 1'b0);
    if (case_name == "trim_top" || case_name == "all") case_trim("trim_top", 0.6, 1'b0);
    if (cases == 0) begin
      $display("no case named %s", case_name);
      failures++;
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
