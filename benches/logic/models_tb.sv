`timescale 1ps/1fs

module models_tb;

  localparam real STEP_PS = 100.0;
  localparam real VDDA    = 2.5;

  int misses = 0;

  task automatic expect_near(input string name, input real value, input real wanted, input real tolerance);
    if ($abs(value - wanted) <= tolerance)
      $display("pass %s: %g", name, value);
    else begin
      misses++;
      $display("miss %s: %g, wanted %g within %g", name, value, wanted, tolerance);
    end
  endtask

  // OSCILLATOR AND DIVIDER CHAIN
  logic       bias_good = 1'b0;
  logic [3:0] band = 4'd0;
  logic [3:0] trim = 4'd0;
  real        vtune = 1.25;
  real        phase, phase_time_ps, frequency_ghz, amplitude_v;
  real        delay_ps = 250.0;
  logic       fb_raw, count_raw, fb, clk_count;

  vco_rnm #(.STEP_PS(STEP_PS)) vco (
    .bias_good, .band, .trim, .vtune, .vdda(VDDA), .f_code0_ghz(17.2), .f_code15_ghz(14.5),
    .kvco_mhz_per_v(400.0), .amp_trim0_band8_v(0.12), .amp_slope_per_trim(0.05),
    .amp_slope_per_band(-0.01), .phase, .phase_time_ps, .frequency_ghz, .amplitude_v, .fb_raw,
    .count_raw
  );

  // PEAK DETECTOR
  real  peak_v = 0.1;
  logic amp_high;
  int   amp_high_edges = 0;
  real  amp_high_change_ps;

  peakdet_rnm peakdet (.amplitude_v(peak_v), .trip_v(0.15), .settle_ns(40.0), .amp_high);

  always @(amp_high) begin
    amp_high_edges++;
    amp_high_change_ps = $realtime;
  end

  divchain_rnm divchain (.fb_in(fb_raw), .count_in(count_raw), .delay_ps, .fb, .clk_count);

  real fb_raw_rise_ps, fb_rise_ps, count_rise_ps;

  always @(posedge fb_raw) fb_raw_rise_ps = $realtime;
  always @(posedge fb) fb_rise_ps = $realtime;
  always @(posedge clk_count) count_rise_ps = $realtime;

  // REFERENCE AND DIVIDE-BY-FOUR
  logic ref_run = 1'b0;
  logic ref_clk, clk_logic;
  real  logic_rise_ps, logic_period_ps;

  ref_rnm reference (.run(ref_run), .period_ps(2000.0), .ref_clk);
  div4_rnm div4 (.in(ref_clk), .out(clk_logic));

  always @(posedge clk_logic) begin
    logic_period_ps = $realtime - logic_rise_ps;
    logic_rise_ps = $realtime;
  end

  // BIAS
  logic bias_en = 1'b0;
  logic bias_ready;

  bias_rnm bias (.bias_en, .bias_start_ns(200.0), .bias_good(bias_ready));

  // DETECTOR AND PUMPS
  logic pfd_ref = 1'b0, pfd_fb = 1'b0, up, dn;
  logic fll_en = 1'b0, vtune_hold = 1'b0, ss_en = 1'b0;
  logic sample_clk = 1'b0;
  real  pump_vtune = 1.25;
  real  tank_phase = 0.0, tank_time_ps = 0.0, hold, charge_fll, charge_ss;
  logic pulse;

  pfd_rnm pfd (.ref_clk(pfd_ref), .fb(pfd_fb), .up, .dn);

  dzpump_rnm #(.STEP_PS(STEP_PS)) dzpump (
    .up, .dn, .fll_en, .vtune_hold, .bias_good(1'b1), .vtune(pump_vtune), .vdda(VDDA),
    .pump_ua(20.0), .dead_zone_ps(500.0), .charge(charge_fll)
  );

  sspd_rnm sspd (
    .ref_clk(sample_clk), .bias_good(1'b1), .phase(tank_phase), .phase_time_ps(tank_time_ps),
    .frequency_ghz(16.0), .amplitude_v(0.4), .lock_phase_ps(-10.0), .hold, .pulse
  );

  gmpump_rnm gmpump (
    .pulse, .ss_en, .bias_good(1'b1), .hold, .amplitude_v(0.4), .kss_ua_per_rad(3.3),
    .vtune(pump_vtune), .vdda(VDDA), .charge(charge_ss)
  );

  // FILTER
  real packet_fll = 0.0, packet_ss = 0.0, filter_vtune;

  lpf_rnm #(.STEP_PS(STEP_PS)) lpf (
    .charge_fll(packet_fll), .charge_ss(packet_ss), .r1_kohm(4.0), .c1_pf(30.0), .c2_pf(1.8),
    .vtune(filter_vtune)
  );

  // Charge of one UP or DN pair with the given widths, read after the pulses end
  task automatic pump_pulses(input real up_lead_ps, input real dn_lead_ps, output real charge);
    real previous;
    previous = charge_fll;
    #(1000.0);
    fork
      begin #(1000.0 - up_lead_ps) pfd_ref = 1'b1; end
      begin #(1000.0 - dn_lead_ps) pfd_fb = 1'b1; end
    join
    #(2000.0);
    pfd_ref = 1'b0;
    pfd_fb = 1'b0;
    charge = charge_fll - previous;
  endtask

  // One sample with the tank at a given time after the lock point, and its packet
  task automatic sample(input real late_ps, input logic enable, output real charge);
    real previous;
    previous = charge_ss;
    ss_en = enable;
    #(1000.0);
    // Falling crossing placed late_ps after the lock point, which is 10 ps after the edge
    tank_time_ps = $realtime + 1000.0;
    tank_phase = 0.5 - 0.016 * (1000.0 + 10.0 + late_ps);
    #(1000.0) sample_clk = 1'b1;
    #(1000.0) sample_clk = 1'b0;
    #(100.0);
    charge = charge_ss - previous;
  endtask

  real charge, start_ps, total_pf;
  real fb_period_ps, count_period_ps;

  initial begin
    // Bank ends and tuning slope
    bias_good = 1'b1;
    #(1000.0);
    expect_near("code 0 at vdda/2, GHz", frequency_ghz, 17.2, 1.0e-9);
    band = 4'd15;
    #(1000.0);
    expect_near("code 15 at vdda/2, GHz", frequency_ghz, 14.5, 1.0e-9);
    vtune = 1.35;
    #(1000.0);
    expect_near("code 15 at 1.35 V, GHz", frequency_ghz, 14.54, 1.0e-9);
    band = 4'd6;
    vtune = 1.25;

    // Amplitude by trim and band code, and none without bias
    trim = 4'd10;
    #(1.0);
    expect_near("amplitude at trim 10 and band 6, V", amplitude_v, 0.12 * 1.5 * 1.02, 1.0e-9);
    band = 4'd15;
    trim = 4'd0;
    #(1.0);
    expect_near("amplitude at trim 0 and band 15, V", amplitude_v, 0.12 * 0.93, 1.0e-9);
    bias_good = 1'b0;
    #(1.0);
    expect_near("amplitude without bias, V", amplitude_v, 0.0, 0.0);
    bias_good = 1'b1;
    band = 4'd6;

    // Peak detector settles without a pulse
    start_ps = $realtime;
    amp_high_edges = 0;
    peak_v = 0.16;
    #(39000.0);
    expect_near("amp_high 39 ns after the trip is crossed", amp_high, 0.0, 0.0);
    #(2000.0);
    expect_near("amp_high 41 ns after the trip is crossed", amp_high, 1.0, 0.0);
    expect_near("amp_high delay, ns", (amp_high_change_ps - start_ps) * 1.0e-3, 40.0, 0.01);
    peak_v = 0.14;
    #(20000.0);
    peak_v = 0.16;
    #(100000.0);
    peak_v = 0.149;
    #(30000.0);
    peak_v = 0.151;
    #(100000.0);
    expect_near("amp_high edges over a rise and two short dips", amp_high_edges, 1.0, 0.0);
    start_ps = $realtime;
    peak_v = 0.1;
    #(100000.0);
    expect_near("amp_high after the amplitude falls", amp_high, 0.0, 0.0);
    expect_near("amp_high fall delay, ns", (amp_high_change_ps - start_ps) * 1.0e-3, 40.0, 0.01);

    // Divided clocks from the phase
    @(posedge fb);
    start_ps = $realtime;
    repeat (100) @(posedge fb);
    fb_period_ps = ($realtime - start_ps) / 100.0;
    expect_near("fb period, ps", fb_period_ps, 32.0e3 / frequency_ghz, 0.01);
    @(posedge clk_count);
    start_ps = $realtime;
    repeat (10) @(posedge clk_count);
    count_period_ps = ($realtime - start_ps) / 10.0;
    #(1.0);
    expect_near("clk_count period, ps", count_period_ps, 256.0e3 / frequency_ghz, 0.01);
    expect_near("clk_count rises with fb, ps", count_rise_ps - fb_rise_ps, 0.0, 0.001);
    expect_near("divider delay, ps", fb_rise_ps - fb_raw_rise_ps, 250.0, 0.001);
    delay_ps = 350.0;
    repeat (2) @(posedge fb);
    #(1.0);
    expect_near("divider delay after drift, ps", fb_rise_ps - fb_raw_rise_ps, 350.0, 0.001);

    // Bias start
    bias_en = 1'b1;
    start_ps = $realtime;
    @(posedge bias_ready);
    expect_near("bias start, ns", ($realtime - start_ps) * 1.0e-3, 200.0, 1.0e-6);
    bias_en = 1'b0;
    #(1.0);
    expect_near("bias drops at once", bias_ready, 0.0, 0.0);

    // Reference and clk_logic
    ref_run = 1'b1;
    repeat (4) @(posedge clk_logic);
    expect_near("clk_logic period, ps", logic_period_ps, 8000.0, 1.0e-6);
    ref_run = 1'b0;

    // Dead-zone pump: pulses shorter than the dead zone and the common reset part give nothing
    fll_en = 1'b1;
    pump_pulses(400.0, 0.0, charge);
    expect_near("UP 400 ps inside the dead zone, fC", charge * 1.0e15, 0.0, 1.0e-9);
    pump_pulses(800.0, 0.0, charge);
    expect_near("UP 800 ps, fC", charge * 1.0e15, 6.0, 1.0e-6);
    pump_pulses(0.0, 800.0, charge);
    expect_near("DN 800 ps, fC", charge * 1.0e15, -6.0, 1.0e-6);
    pump_pulses(900.0, 100.0, charge);
    expect_near("UP 900 ps over DN 100 ps, fC", charge * 1.0e15, 6.0, 1.0e-6);
    fll_en = 1'b0;
    pump_pulses(800.0, 0.0, charge);
    expect_near("UP 800 ps with fll_en low, fC", charge * 1.0e15, 0.0, 1.0e-9);

    // Hold switch pulls vtune towards vdda/2
    pump_vtune = 2.0;
    charge = charge_fll;
    vtune_hold = 1'b1;
    #(1000.0);
    vtune_hold = 1'b0;
    #(1.0);
    expect_near("hold switch over 1 ns from 2.0 V, fC", (charge_fll - charge) * 1.0e15, -750.0, 1.0);
    pump_vtune = 1.25;

    // Sub-sampling pump: a late tank crossing pumps charge into vtune
    sample(0.0, 1'b1, charge);
    expect_near("packet at the lock point, fC", charge * 1.0e15, 0.0, 1.0e-6);
    sample(1.0, 1'b1, charge);
    expect_near("held difference 1 ps late, V", hold, 0.4 * $sin(6.283185307179586 * 0.016), 1.0e-9);
    // Kss * 2 pi f * 1 ps * Tref with the sine of the held difference
    expect_near("packet 1 ps late, fC", charge * 1.0e15,
                3.3e-6 * $sin(6.283185307179586 * 0.016) * 2.0e-9 * 1.0e15, 1.0e-4);
    sample(-1.0, 1'b1, charge);
    expect_near("packet 1 ps early, fC", charge * 1.0e15,
                -3.3e-6 * $sin(6.283185307179586 * 0.016) * 2.0e-9 * 1.0e15, 1.0e-4);
    sample(1.0, 1'b0, charge);
    expect_near("packet with ss_en low, fC", charge * 1.0e15, 0.0, 1.0e-9);

    // Filter: 1 pC raises vtune by 1/C2 at once and settles at 1/(C1 + C2)
    lpf.preset(1.0);
    #(1000.0);
    packet_ss = 1.0e-12;
    #(STEP_PS + 1.0);
    expect_near("vtune one step after 1 pC, V", filter_vtune, 1.0 + 1.0 / 1.8, 0.01);
    #(6792.0);
    total_pf = 31.8;
    expect_near("vtune one time constant later, V", filter_vtune,
                1.0 + 1.0 / total_pf + (1.0 / 1.8 - 1.0 / total_pf) * $exp(-1.0), 0.01);
    #(100.0e3);
    expect_near("vtune settled, V", filter_vtune, 1.0 + 1.0 / total_pf, 1.0e-6);

    $display("model misses %0d", misses);
    if (misses > 0)
      $fatal(1, "model checks missed");
    $finish;
  end

endmodule
