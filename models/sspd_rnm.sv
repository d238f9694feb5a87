// Sub-sampling detector that holds the tank difference at each rising reference edge.
`timescale 1ps/1fs

module sspd_rnm (
  input  logic ref_clk,
  input  logic bias_good,
  input  real  phase,          // tank cycles at phase_time_ps
  input  real  phase_time_ps,
  input  real  frequency_ghz,
  input  real  amplitude_v,    // held slope A_s in V/rad
  input  real  lock_phase_ps,  // reference edge minus falling tank crossing at lock
  output real  hold,           // held tank_p - tank_n, V
  output logic pulse           // pump window
);

  localparam real TWO_PI = 6.283185307179586;

  real edge_ps;
  real tank_phase;

  initial pulse = 1'b0;

  // The tank difference is taken as sin(2 pi phase), so its falling crossing sits at half a cycle.
  // The sample is read a femtosecond late so that an oscillator step at the same instant has
  // landed, and the phase is then extrapolated back to the edge.
  always @(posedge ref_clk) begin
    edge_ps = $realtime;
    #0.001;
    if (bias_good) begin
      tank_phase = phase + frequency_ghz * 1.0e-3 * (edge_ps - phase_time_ps - lock_phase_ps);
      tank_phase = tank_phase - $floor(tank_phase);
      hold = amplitude_v * $sin(TWO_PI * tank_phase);
      pulse = 1'b1;
    end
  end

  // Pump window is the high phase of the reference
  always @(negedge ref_clk) pulse = 1'b0;

endmodule
