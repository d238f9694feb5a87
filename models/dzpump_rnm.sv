// Dead-zone charge pump of the frequency loop, with the switch that holds vtune at vdda/2.
`timescale 1ps/1fs

module dzpump_rnm #(
  parameter real STEP_PS         = 50.0,
  parameter real COMPLIANCE_V    = 0.5,
  parameter real HOLD_SWITCH_OHM = 1000.0
) (
  input  logic up,
  input  logic dn,
  input  logic fll_en,
  input  logic vtune_hold,
  input  logic bias_good,
  input  real  vtune,
  input  real  vdda,
  input  real  pump_ua,
  input  real  dead_zone_ps,
  output real  charge            // delivered into vtune since time zero, C
);

  real  up_rise_ps, dn_rise_ps;
  real  settled_ps;
  logic up_on, dn_on, pump_on, hold_on;  // levels since settled_ps

  initial begin
    charge = 0.0;
    settled_ps = 0.0;
    {up_on, dn_on, pump_on, hold_on} = 4'b0;
  end

  // Time in [settled_ps, now] during which one pulse alone has outlasted the dead zone. The
  // common part of UP and DN (the detector's reset) cancels in the pump.
  function automatic real conducting_ps(input logic level, input real rise_ps);
    real start_ps;
    start_ps = rise_ps + dead_zone_ps;
    if (settled_ps > start_ps)
      start_ps = settled_ps;
    return (level && $realtime > start_ps) ? $realtime - start_ps : 0.0;
  endfunction

  // Charge up to now, with the levels held since the last call
  task automatic settle;
    if (pump_on) begin
      if (vtune < vdda - COMPLIANCE_V)
        charge = charge + pump_ua * 1.0e-18 * conducting_ps(up_on && !dn_on, up_rise_ps);
      if (vtune > COMPLIANCE_V)
        charge = charge - pump_ua * 1.0e-18 * conducting_ps(dn_on && !up_on, dn_rise_ps);
    end
    if (hold_on)
      charge = charge + (vdda / 2.0 - vtune) / HOLD_SWITCH_OHM * 1.0e-12 * ($realtime - settled_ps);
    settled_ps = $realtime;
  endtask

  always @(up or dn or fll_en or vtune_hold or bias_good) begin
    settle;
    if (up && !up_on)
      up_rise_ps = $realtime;
    if (dn && !dn_on)
      dn_rise_ps = $realtime;
    up_on = up;
    dn_on = dn;
    pump_on = fll_en && bias_good;
    hold_on = vtune_hold;
  end

  // Stepping is needed only while the hold switch conducts or a pulse outlasts a step
  always begin
    wait (hold_on || (pump_on && (up_on || dn_on)));
    #(STEP_PS);
    settle;
  end

endmodule
