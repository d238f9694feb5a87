// Transconductance pump of the sub-sampling loop, one charge packet per pump window.
`timescale 1ps/1fs

module gmpump_rnm #(
  parameter real COMPLIANCE_V = 0.5
) (
  input  logic pulse,
  input  logic ss_en,
  input  logic bias_good,
  input  real  hold,
  input  real  amplitude_v,
  input  real  kss_ua_per_rad,
  input  real  vtune,
  input  real  vdda,
  output real  charge           // delivered into vtune since time zero, C
);

  real window_start_ps;
  real packet;

  initial charge = 0.0;

  always @(posedge pulse) window_start_ps = $realtime;

  // A positive held difference pumps charge into vtune. The window is the reference high phase,
  // so twice its width is the reference period of the packet Kss * error * Tref.
  always @(negedge pulse) begin
    packet = kss_ua_per_rad * 1.0e-6 * (hold / amplitude_v) * 2.0e-12 * ($realtime - window_start_ps);
    if (ss_en && bias_good) begin
      if (packet > 0.0 && vtune < vdda - COMPLIANCE_V)
        charge = charge + packet;
      else if (packet < 0.0 && vtune > COMPLIANCE_V)
        charge = charge + packet;
    end
  end

endmodule
