// Passive loop filter, R1 in series with C1 and C2 across, solved exactly over each step.
`timescale 1ps/1fs

module lpf_rnm #(
  parameter real STEP_PS = 50.0
) (
  input  real charge_fll,   // running charges of the two pumps, C
  input  real charge_ss,
  input  real r1_kohm,
  input  real c1_pf,
  input  real c2_pf,
  output real vtune
);

  real v_c1;
  real delivered, packet;
  real difference, settled_difference;
  real idle_ps;
  real decay, settle_ohm;   // per step, and settled difference per ampere
  real r1_used, c1_used, c2_used;

  // Sets both capacitors, as at power-up or a fresh case
  task automatic preset(input real volts);
    v_c1 = volts;
    vtune = volts;
  endtask

  initial begin
    v_c1 = 0.0;
    vtune = 0.0;
    delivered = 0.0;
  end

  // EXACT STEP
  // The pumps hand over running charges, so a packet that lands between steps is counted whole
  // and taken as a constant current over the step. The capacitor difference relaxes with
  // R1 C1 C2 / (C1 + C2) towards I R1 C1 / (C1 + C2) while the total charge grows linearly.
  always begin
    #(STEP_PS);
    if (r1_kohm != r1_used || c1_pf != c1_used || c2_pf != c2_used) begin
      decay = $exp(-STEP_PS * 1.0e-3 * (c1_pf + c2_pf) / (r1_kohm * c1_pf * c2_pf));
      settle_ohm = r1_kohm * 1.0e3 * c1_pf / (c1_pf + c2_pf);
      r1_used = r1_kohm;
      c1_used = c1_pf;
      c2_used = c2_pf;
    end

    packet = charge_fll + charge_ss - delivered;
    delivered = charge_fll + charge_ss;
    difference = packet / (STEP_PS * 1.0e-12) * settle_ohm;
    difference = difference + (vtune - v_c1 - difference) * decay;
    v_c1 = v_c1 + (packet * 1.0e12 + c2_pf * (vtune - v_c1 - difference)) / (c1_pf + c2_pf);
    vtune = v_c1 + difference;

    // IDLE FILTER
    // With no charge coming and the capacitors within 1 uV, stepping waits for the next packet and
    // then relaxes the difference exactly over the time it waited.
    if (packet == 0.0 && $abs(difference) < 1.0e-6) begin
      idle_ps = $realtime;
      wait (charge_fll + charge_ss != delivered);
      settled_difference = difference * $exp(-($realtime - idle_ps) * 1.0e-3 * (c1_pf + c2_pf)
                                              / (r1_kohm * c1_pf * c2_pf));
      v_c1 = v_c1 + c2_pf * (difference - settled_difference) / (c1_pf + c2_pf);
      vtune = v_c1 + settled_difference;
    end
  end

endmodule
