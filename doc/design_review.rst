Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second reading of the plan followed later. Each fault below was shown with a failing case. The table keeps the case, its severity, the fix that the design carries, and the test or run that covers it now. Where that test or run does not exist yet, the entry says pending, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A heartbeat toggling every clk_logic cycle is a 62.5 MHz square wave. In lock, clk_count is also 62.5 MHz, samples it at a fixed phase, and the watchdog raises ref_lost about 1 us after lock.
     - serious
     - The heartbeat toggles every 8th clk_logic cycle and crosses into clk_count through two flip-flops. The timeout stays at 64 clk_count cycles.
     - Pending: the logic bench, normal start holding lock for 50 us with the model oscillator exactly at 16 GHz.
   * - DR2
     - Four long windows in band search, two in the frequency loop and four to confirm lock add up to 21.5 us, over the 20 us cold-start limit.
     - serious
     - Short windows of 64 clk_logic cycles in the frequency loop, one passing window moves on, and one long window confirms lock. Budget 12.3 us, or 14.3 us with one code step.
     - Pending: row cold_start at every corner, and the time per state printed by the logic bench.
   * - DR3
     - The loop was sized for a 7.6 MHz crossover, which puts the closed-loop -3 dB point at 12.1 MHz, and the spread of the gain factors was wider than the bandwidth row allows.
     - serious
     - R1 4 kohm, C1 30 pF and C2 1.8 pF with Kss near 3.3 uA/rad give a 5 MHz crossover and a 7.7 MHz closed-loop bandwidth by the plan's hand calculation. The pump window is the reference high phase (see R3 below), gm is set by rppd degeneration, and the varactor is split into four groups biased at different points.
     - The lpf schematic carries the values (its block bench gives 4.00 kohm, 29.9 pF and 1.81 pF at tt). The detector bench now gives Kss = 4.53 uA/rad at tt, 37 % high, and A_s falls 29 % at slow, so the gain spread is not yet inside the budget. Rows bandwidth, phase_margin and agreement are pending with the model.
   * - DR4
     - With the base bias at two Vbe, the iqdiv clock pair saturates at 2.375 V and -40 C, and the oscillator pair's DC Vce exceeded the model's 1.6 V.
     - serious
     - vb = vdda - 0.95 V from a replica in the bias block, and the coil centre tap is fed through an rppd drop of about 0.5 V.
     - The vco bench prints the oscillator pair's largest Vce and Vbc, and the iqdiv bench prints the clock pair's least Vce.
   * - DR5
     - The 4-bit search can leave the tank 315 MHz from the target, beyond the varactor's reach, and the sequencer then hangs with the frequency loop railed. Code 0 was never measured.
     - serious
     - The frequency loop times out after two short windows, steps the code towards the target and retries. FAIL is raised when a step would leave codes 0 to 15.
     - Pending: logic bench cases for a target beyond the bank, a target in code 0 and a target on a band edge.
   * - DR6
     - Only I drove the feedback divider, which delays I by 2 to 3 ps (6 to 8 degrees at 8 GHz) before any mismatch.
     - serious
     - An identical cmldiv2 loads Q, with its outputs left open.
     - The top level carries the dummy divider, and the iqdiv bench loads I and Q alike. Rows iq_phase_corners and iq_phase are pending.
   * - DR7
     - The plan aimed continuous integration at 60 minutes where 30 were asked for.
     - minor
     - CI aims at 30 minutes with the loop bench as its longest run. Longer sweeps are make targets.
     - The loop bench prints its CPU time per time point, and the README records it with the CI wall time.
   * - DR8
     - The frequency loop parks anywhere in its dead zone, so a later drift of the divider delay could restart it against the sub-sampling loop.
     - minor
     - The sequencer drops fll_en once lock is confirmed and raises it again on loss of lock.
     - The transistor loop bench runs with fll_en low in lock. The logic bench assertion and the model case with a 100 ps divider drift are pending.
   * - DR9
     - A 1.2 V sampling edge cannot open the sampler switches, whose sources sit near one Vbe, and 1.2 V UP and DN cannot open switches referred to vdda.
     - serious
     - sspd moves the sampling level down instead: its emitter followers feed thin-oxide switches on a 0.2 V level, driven at 1.2 V, and only the pump window crosses to 2.5 V through a fast shifter of its own. dzpump decides its dead zone at 1.2 V and crosses to 2.5 V as currents.
     - The sspd block bench measures the sample delay (23, 33 and 17 ps at tt, slow and fast) and A_s, and the dzpump bench the pump currents and dead zone at every corner. The model bench at every corner is pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In LOCKED with fll_en low, a supply step knocks the oscillator 100 MHz off. A long window then reads 128 or 129 and passes, so loss of lock is never seen below 250 MHz of error, and lock may even be asserted without phase lock.
     - serious
     - Count over back-to-back windows without restarting and accumulate the error. When the total leaves 2 counts, clear lock, set lol and return to the frequency loop with fll_en high.
     - Pending with the logic: a bench case that steps the model oscillator by 100 MHz in lock.
   * - R2
     - A target just beyond the bank, or a code that can no longer reach the target after a temperature change, passes the short windows and fails the long one for ever, and fail is never raised.
     - serious
     - Until lock is asserted, a long window outside 1 count counts as two failed short windows, so the code steps towards the target or FAIL is entered.
     - Pending with the logic: the beyond-the-bank case with a top code ending 230 MHz short of the target.
   * - R3
     - Nothing in the detector makes a 250 ps pump window accurate to 3 %, and even 20 % breaks the bandwidth budget.
     - serious
     - The pump window is the reference high phase (tau = 1 ns, set by the reference duty cycle) and gm is near 16 uS, which keeps Kss near 3.2 uA/rad.
     - The sspd and gmpump schematics carry it, and the datasheet gives the reference duty cycle (50 +- 1.5 %). The sspd bench measures the window as 1.016, 1.026 and 1.008 ns at tt, slow and fast. The charge that gmpump delivers in it corresponds to 1.12 ns at tt and moves by -5 % and +2 % over the corners (gmpump bench), which is still outside 3 % and is part of the gain spread that the pending bandwidth row will judge.
   * - R4
     - When the reference stops, clk_logic stops with it, the status handshake sends nothing, and software reads lock = 1 and ref_lost = 0 for the whole outage.
     - serious
     - lock, lol, fail and ref_lost cross into PCLK through two flip-flops each, and lock is gated by ref_lost. The handshake carries state, band and COUNT only.
     - Pending with the logic: the reference-loss case reads STATUS during the outage.
   * - R5
     - AC coupling keeps the tank's DC level off the lv varactor, but not vtune, which the frequency loop can rail to 0 or 2.625 V. With the RF swing the oxide sees up to 1.56 V, for as long as FAIL holds.
     - serious
     - The varactor is built of sg13_hv_nmos, whose oxide stands the whole vtune range. FAIL asserts vtune_hold.
     - The vco_core schematic carries four sg13_hv_nmos varactor groups, and the vco bench sweeps vtune from 0.5 to 2.0 V at every corner. The oxide voltage at the rails of vtune was not simulated. The FAIL assertion is pending with the logic.
