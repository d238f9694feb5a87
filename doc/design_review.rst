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

Review of the first loop
------------------------

The first loop's netlists, benches, logs and measurement code were read against the requirements, with short benches at tt to confirm each case. The all-transistor loop had not locked then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL1
     - The vco bench left out loads that txpll adds (6 fF on each base node, 4 fF on each iqdiv output, gmpump behind the sampler) and read 15.976 GHz where the whole IP ran at 15.899 GHz, so the loop presets missed by 80 to 100 MHz.
     - serious
     - One subcircuit of wire estimates (``spice/wires.sp``) serves txpll and the vco bench. The vco bench also carries gmpump behind the sampler and drives the bank gates through lsup, as txpll does, because lsup's weak drive lowers the tank by 17 to 51 MHz against ideal gate sources.
     - vco bench at every corner (lock code 6 at 1.358 V at tt, where the whole IP read 15.897 GHz at 1.112 V and the bench now reads 15.897 GHz there). The loop bench's free-running passes at the loop's step find the final vtune.
   * - FL2
     - The loop passes seeded every node by .nodeset from one instant of a running power-up, and Newton converged at some presets only.
     - serious
     - No .nodeset. The operating point holds the tank nodes (10 mV apart), the base nodes, the lsup outputs and the filter at the design's DC values with ss_en high, under ``.option rshunt=1e9``, which gives the latches and dynamic nodes of the 1.2 V dividers and the pfd a DC path. It is always found at the corner's vtune preset, and a bench current pulse in the first half nanosecond moves the filter to each pass's vtune (failure note on the held operating point).
     - The loop bench starts at tt, slow and fast. From a preset 50 mV off and a -6 ps start at tt, three free-running passes brought the tank to 16.00005 GHz and the loop locked at 0.369 ps, but the step error was 23.0 % (failure note on the held-out start). Slow and fast have not been run from that start.
   * - FL3
     - The sub-sampling loop pulls in over about 9 MHz, and the runs started 30 to 100 MHz off. Trap at 1.25 ps reads the tank lower than the vco bench's 1 ps step.
     - serious
     - The loop bench finds vtune by free-running passes at its own step until the tank is within 0.5 MHz of 16 GHz, then presets the reference 6 ps from the lock point of that corner on the falling tank crossing.
     - Rows lock_tt and lock. The bench prints the free-running error, the start error and the vtune at the first reference edge.
   * - FL4
     - Block benches drive the sampler at 0.25 V a side, above the IP's 0.114 to 0.186 V, so Kss reads high.
     - serious
     - Block benches that take the tank or base swing are driven at the IP's own base amplitude at the corner.
     - The sspd, detector, iqdiv and divider-chain benches take 0.143, 0.105 and 0.175 V a side at tt, slow and fast from a parameter set by the corner's supply. Kss at tt is then 2.58 uA/rad. The rows wait for the model bench.
   * - FL5
     - The behavioural pump has the opposite sign to the transistor pump, so the two loops lock half a tank period apart.
     - serious
     - The real-number gmpump of the logic bench and the behavioural gmpump of the design-aid loop pump charge into vtune for a positive held difference, as the transistor gmpump does, and the model bench fits Kss and the lock phase at the IP's own amplitude.
     - Row agreement: the loop bench compares its transistor settling with the loop model started from the same error (16.8, 15.4 and 19.5 % at tt, slow and fast).
   * - FL6
     - The oscillator amplitude spreads -25 % and +22 % over corners, and the vco bench only asks for an amplitude above zero after a large kick.
     - serious
     - The vco bench starts from about 1 mV and requires growth at every code and corner, and an AC run checks the tail at twice its critical current at slow. An amplitude trim follows if the model misses the bandwidth row.
     - vco bench at every corner. It starts every point from 0.4 fC, runs until the amplitude changes by under 1 % and the frequency by under 2.5 MHz between its last two windows (4 ns at most) and prints startup_margin_min. The bank rows are met at tt and fast. At slow the tail is 1.11 times its critical current, the points do not settle, and the bank rows fail there (failure note on the slow start-up). A revised core with the trim reached 2.12 at slow and met the bank rows at every corner, but did not hold lock in the loop bench, so it is not in the design (failure note on the revised core's drift).
   * - FL7
     - vtune fell 26 mV in 60 ns, about 10 uA from a path other than the sub-sampling pump.
     - serious
     - Find and remove the path, and account for every current into vtune with both pumps idle.
     - The hold bench (benches/hold.sp) at every corner, with a stretch row and a goal on each figure: drift 0.22, 0.33 and 0.18 mV, enable step 0.56, 0.83 and 0.82 mV at tt, slow and fast. The 10 uA was the old gmpump's enable edge (failure note on the vtune leak).
   * - FL8
     - The loop bench driver had no tests, and 16 of 47 slips in copies of the measurement code passed the tests.
     - serious
     - Tests with known answers for the driver and a fake ngspice that fails in each way the driver must catch.
     - ``tests/test_loopbench.py`` covers mean power and its sign, tank polarity, the phase preset and its sign, the vtune search, a stopped tank, a missing reference edge, and a failed, aborted or silent simulator. ``tests/test_vco.py`` covers the amplitude, Vbc and Vce rejects, the worst case in both orders, a point that does not grow or settle, the kick size, the trap step and the start-up margin, and each of 28 slips in copies of the vco post-processing fails one of its tests.
   * - FL9
     - A 100 um tank route as strip line adds 40 to 50 pH, which pulls the slow corner's top band below 16.4 GHz.
     - minor
     - The coil model holds the inductance to the core's pins and the lead-in stays under 30 um.
     - vco bench, row bank_high at slow. The lead-in length is pending with a layout of the core.
   * - FL10
     - Several figures named no run or a stale one.
     - minor
     - Every figure names its commit, bench and corner.
     - Reading the README and datasheet.
   * - FL11
     - ngspice prints "The temperature limiting function received NaN" in the vco and loop logs, and nothing accounts for it.
     - minor
     - Find its source and mend or explain it.
     - The failure note on the held operating point traces it to Newton's first iterations with the held base nodes, and the note on the message in the vco bench to the self-heating limiter of the HBT model at the first operating point. The vco post-processing names the message when a figure is voided.
   * - FL12
     - ``.ci/run`` installed only make from apt.
     - minor
     - ``.ci/run`` installs python3, pip, procps and make as well as the Python packages.
     - CI on a clean clone.
   * - FL13
     - A later machine may have two cores, and CI is cut at 120 min, while the loop bench alone spent about 90 CPU-min.
     - serious
     - CI keeps its total CPU under 150 CPU-min and prints it with each bench's CPU.
     - ``.ci/run`` prints the CPU of each bench and in all.
   * - FL14
     - 35 cycles from a 10 ps start leave the last ten spanning 1.3 ps at nominal gain.
     - serious
     - The run lasts 50 cycles from a 6 ps start against the corner's lock point, and prints its cycle count and CPU.
     - Row lock_tt.
   * - FL15
     - In the two-run arrangement a preset within 2 MHz drifts 1.7 to 1.9 ps over ten cycles, so a reversed pump could pass.
     - serious
     - Preset within 0.3 MHz, run ten cycles twice, in lock and 1 ps from it.
     - Not built. The single run of each corner came to 24.1 to 29.7 CPU-min, so the bench prints that one run made both figures. A corner over 30 CPU-min on a slower or busier machine is the open case.
   * - FL16
     - The plan switched to two runs at 25 CPU-min, where the specification allows them only above 30.
     - serious
     - The switch is at 30 CPU-min, and the bench prints which arrangement made each figure.
     - Row agreement. The loop bench prints the arrangement beside step_error_pct.
   * - FL17
     - The vco bench, power and the loop at three corners come to well over 150 CPU-min.
     - serious
     - Each bench has a CPU share and faults are aimed at block benches.
     - ``.ci/run``'s printed totals. The vco bench runs the window ends of every code and the inner points of the lock code alone, and each point only until it settles, which keeps tt and fast near their share while every point now grows from 1 mV. Slow, where the points do not settle, runs each to its 4 ns cap.
   * - FL18
     - The measured amplitude spread puts the gain product at 0.61 to 1.48 and the -3 dB point outside the bandwidth row.
     - serious
     - The model judges the row with the factors measured at each corner. A digital amplitude trim (tail DAC, a peak detector that tracks the corner, a sequencer step in BIAS) was built on a revised core and gave 8.85, 6.95 and 9.43 MHz in the model bench, but that design drifted after the loop bench's start and did not hold lock at tt and slow, so it is not part of the design (failure notes on the slow bandwidth and on the revised core's drift).
     - Rows bandwidth and phase_margin from the model bench, which runs whole at every corner with the dynamic pfd. Slow misses the bandwidth row at 3.77 MHz (failure note on the slow bandwidth).
   * - FL19
     - gmpump collapses its mirrors while ss_en is low and sinks about 0.4 pC from vtune after ss_en rises, so a run enabled at 2 ns slipped a cycle.
     - serious
     - gmpump keeps its bias and mirrors on whenever its bias current is there, and ss_en gates only the window. Two weak switches hold the degeneration midpoints, so no node is held only by a resistor and an off switch, and the output mirrors are cascoded.
     - The hold bench's enable figure at every corner (at most 0.83 mV against 2 mV) and rows lock_tt and lock.
