// Peak detector and comparator that flags a base amplitude above its trip.
`timescale 1ps/1fs

module peakdet_rnm (
  input  real  amplitude_v,   // base amplitude a side
  input  real  trip_v,
  input  real  settle_ns,
  output logic amp_high
);

  logic above;
  real  changed_ps;

  initial begin
    above = 1'b0;
    amp_high = 1'b0;
    changed_ps = 0.0;
  end

  always @(amplitude_v or trip_v) begin
    if ((amplitude_v > trip_v) != above)
      changed_ps = $realtime;
    above = amplitude_v > trip_v;
  end

  // OUTPUT SETTLING
  // amp_high follows only once the comparison has held for settle_ns, so an amplitude that
  // crosses the trip and returns within that time leaves no pulse.
  always begin
    wait (above != amp_high);
    while (changed_ps + settle_ns * 1000.0 - $realtime > 0.001)
      #(changed_ps + settle_ns * 1000.0 - $realtime);
    amp_high = above;
  end

endmodule
