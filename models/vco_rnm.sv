// LC oscillator by band code and vtune, with its divided clocks taken from the integrated phase.
`timescale 1ps/1fs

module vco_rnm #(
  parameter real STEP_PS = 50.0
) (
  input  logic       bias_good,
  input  logic [3:0] band,
  input  logic [3:0] trim,
  input  real        vtune,
  input  real        vdda,
  input  real        f_code0_ghz,    // at vtune = vdda/2
  input  real        f_code15_ghz,
  input  real        kvco_mhz_per_v,
  input  real        amp_trim0_band8_v,    // base amplitude a side at trim 0 and band 8
  input  real        amp_slope_per_trim,   // relative rise per trim unit
  input  real        amp_slope_per_band,   // relative change per band code from 8
  output real        phase,          // tank cycles at phase_time_ps
  output real        phase_time_ps,
  output real        frequency_ghz,  // holds until the next step
  output real        amplitude_v,    // base amplitude a side
  output logic       fb_raw,         // tank / 32
  output logic       count_raw       // tank / 256
);

  real band_ghz;
  real cycles_per_ps;
  real next_phase;
  real fb_edge, count_edge;          // next phase at which each clock toggles

  // BANK
  // The capacitor bank adds equal steps, so f follows f0 / sqrt(1 + a code)
  always @(band or f_code0_ghz or f_code15_ghz)
    band_ghz = f_code0_ghz / $sqrt(1.0 + ((f_code0_ghz / f_code15_ghz) ** 2 - 1.0) / 15.0 * band);

  // AMPLITUDE
  // The tail DAC adds equal units of current, and the bank's loss moves the amplitude a little
  // with the code. Both are taken as linear about trim 0 and band 8.
  always @(bias_good or band or trim or amp_trim0_band8_v or amp_slope_per_trim or amp_slope_per_band)
    amplitude_v = bias_good ? amp_trim0_band8_v * (1.0 + amp_slope_per_trim * trim)
                              * (1.0 + amp_slope_per_band * (band - 8.0)) : 0.0;

  // Clears the phase and the divider states, as at power-up
  task automatic preset;
    phase = 0.0;
    next_phase = 0.0;
    fb_raw = 1'b1;
    count_raw = 1'b1;
    fb_edge = 16.0;
    count_edge = 128.0;
  endtask

  initial preset();

  // PHASE STEP
  // fb rises on every multiple of 32 tank cycles and clk_count on every multiple of 256, so each
  // clk_count edge falls on an fb edge as behind div8. Edges are placed inside the step by
  // interpolation, not on the step grid.
  always begin
    frequency_ghz = bias_good ? band_ghz + kvco_mhz_per_v * 1.0e-3 * (vtune - vdda / 2.0) : 0.0;
    phase_time_ps = $realtime;
    cycles_per_ps = frequency_ghz * 1.0e-3;
    next_phase = phase + cycles_per_ps * STEP_PS;

    if (next_phase >= fb_edge) begin
      fb_raw <= #((fb_edge - phase) / cycles_per_ps) ~fb_raw;
      fb_edge = fb_edge + 16.0;
    end

    if (next_phase >= count_edge) begin
      count_raw <= #((count_edge - phase) / cycles_per_ps) ~count_raw;
      count_edge = count_edge + 128.0;
    end

    #(STEP_PS);
    phase = next_phase;
  end

endmodule
