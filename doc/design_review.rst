Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second reading of the plan followed later, and three more reviews read the built design, after the first loop, at the corners and after the divider was drawn. Each fault below was shown with a failing case. The table keeps the case, its severity, the fix that the design carries, and the test or run that covers it now. Where that test or run does not exist yet, the entry says pending, and the item stands in ``signoff/pending``.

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
     - The logic bench's normal case holds lock for 25,000 reference cycles (50 us) and asserts ref_lost low throughout, and the watchdog testbench sees no ref_lost over 50 us with clk_count at exactly half of clk_logic at nine fixed phases. The logic bench passed all six cases (02b3020, RTL on the block models).
   * - DR2
     - Four long windows in band search, two in the frequency loop and four to confirm lock add up to 21.5 us, over the 20 us cold-start limit.
     - serious
     - Short windows of 64 clk_logic cycles in the frequency loop, one passing window moves on, and one long window confirms lock. Budget 12.3 us, or 14.3 us with one code step.
     - Row cold_start at every corner, from the model bench through the logic bench, which prints the time per state: 12.81, 12.83 and 12.82 us at tt, slow and fast (model, tt on fda5b06, slow on 76bb0f8, fast on b8fdd20).
   * - DR3
     - The loop was sized for a 7.6 MHz crossover, which puts the closed-loop -3 dB point at 12.1 MHz, and the spread of the gain factors was wider than the bandwidth row allows.
     - serious
     - R1 4 kohm, C1 30 pF and C2 1.8 pF with Kss near 3.3 uA/rad give a 5 MHz crossover and a 7.7 MHz closed-loop bandwidth by the plan's hand calculation. The pump window is the reference high phase (see R3 below), gm is set by rppd degeneration, and the varactor is split into four groups biased at different points.
     - The lpf schematic carries R1 and C2, and C1 is now 45 pF to buy back the margin that the pump's settling pole takes (failure note "Loop: phase margin short at every corner"). The model bench gives 8.00, 3.77 and 9.80 MHz and 58.7, 59.7 and 58.4 deg at tt, slow and fast (model, same runs as cold_start), so the bandwidth row misses at slow (CR2). Row agreement reads 17.2, 17.5 and 22.0 % (loop bench, schematic, 76bb0f8) and misses at fast.
   * - DR4
     - With the base bias at two Vbe, the iqdiv clock pair saturates at 2.375 V and -40 C, and the oscillator pair's DC Vce exceeded the model's 1.6 V.
     - serious
     - vb = vdda - 0.95 V from a replica in the bias block, and the coil centre tap is fed through an rppd drop of about 0.5 V.
     - The vco bench prints the oscillator pair's largest Vce and Vbc, and the iqdiv bench prints the clock pair's least Vce.
   * - DR5
     - The 4-bit search can leave the tank 315 MHz from the target, beyond the varactor's reach, and the sequencer then hangs with the frequency loop railed. Code 0 was never measured.
     - serious
     - The frequency loop times out after two short windows, steps the code towards the target and retries. FAIL is raised when a step would leave codes 0 to 15.
     - The logic bench's cases beyond, code0 and edge (passed on 02b3020).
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
     - The transistor loop bench runs with fll_en low in lock. The logic bench asserts at every clk_logic cycle that lock is never asserted with fll_en, and its drift case raises the divider delay by 100 ps after lock and keeps lock with fll_en low (passed on 02b3020).
   * - DR9
     - A 1.2 V sampling edge cannot open the sampler switches, whose sources sit near one Vbe, and 1.2 V UP and DN cannot open switches referred to vdda.
     - serious
     - sspd moves the sampling level down instead: its emitter followers feed thin-oxide switches on a 0.2 V level, driven at 1.2 V, and only the pump window crosses to 2.5 V through a fast shifter of its own. dzpump decides its dead zone at 1.2 V and crosses to 2.5 V as currents.
     - The sspd block bench measures the sample delay (23, 33 and 17 ps at tt, slow and fast) and A_s, and the dzpump bench the pump currents and dead zone at every corner. The model bench measures A_s, the pump charge and the dzpump current at every corner (A_s 0.180, 0.104 and 0.239 V/rad, same runs as cold_start). The spur bench is pending.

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
     - ``rtl/txpll_window.sv`` chains the long windows in LOCKED with no lost count and counts each in eighths, and ``rtl/txpll_sequencer.sv`` sums their errors from the window after lock and clears lock, sets lol and raises fll_en when the sum leaves 2 counts, checked at every eighth (CR5 below). The logic bench's offset case steps the model tank by 100 MHz either way at four places in a window and requires lol within four windows. It passed, caught within 2.79 to 3.78 windows, and its reach case clears a lock asserted 0.245 counts a window short after 19.15 us (signoff sim, 9e96d2f, RTL on the block models).
   * - R2
     - A target just beyond the bank, or a code that can no longer reach the target after a temperature change, passes the short windows and fails the long one for ever, and fail is never raised.
     - serious
     - Until lock is asserted, a handover whose first long window is not within 1 count is a failed attempt at that code. A second failed attempt steps the code towards the target, as two missed short windows do, and a step beyond code 0 or 15 enters FAIL (failure note on the handover loop).
     - ``rtl/txpll_sequencer.sv`` carries it: a long window outside 1 in LOCKED before lock, or a loss of lock before lock has passed 16 long windows, is a failed attempt at the code and returns to FLL, and a second one at the same code steps the code, or enters FAIL at code 0 or 15. The sequence testbench, whose frequency loop follows TARGET, reaches FAIL at both ends of the bank, 144 through failed handovers (failure note on the handover loop). In the logic bench the frequency loop aims at 32 times the reference, so beyond (TARGET 144) fails on missed short windows, while harmonic (TARGET 140) hands over once on code 0, fails its long window and then steps out of the bank on two missed short windows, FAIL at 15.96 us with no lock (signoff sim, 3553280). A tank that a long window accepts, within 1 count beyond the reach, is confirmed and lost twice and then enters FAIL (SR-B below).
   * - R3
     - Nothing in the detector makes a 250 ps pump window accurate to 3 %, and even 20 % breaks the bandwidth budget.
     - serious
     - The pump window is the reference high phase (tau = 1 ns, set by the reference duty cycle) and gm is near 16 uS, which keeps Kss near 3.2 uA/rad.
     - The sspd and gmpump schematics carry it, and the datasheet gives the reference duty cycle (50 +- 1.5 %). The sspd bench measures the window as 1.016, 1.026 and 1.008 ns at tt, slow and fast. The charge that gmpump delivers in it corresponds to 1.12 ns at tt and moves by -5 % and +2 % over the corners (gmpump bench), which is still outside 3 % and is part of the gain spread that the bandwidth row judges (CR2).
   * - R4
     - When the reference stops, clk_logic stops with it, the status handshake sends nothing, and software reads lock = 1 and ref_lost = 0 for the whole outage.
     - serious
     - ref_lost crosses into PCLK through two flip-flops, and lol as a toggle through two flip-flops. While ref_lost is high, STATUS reads lock, fail, state and band as their reset values, because the copy that the status handshake took from the stopped clk_logic domain is stale. lock and fail stay in that handshake with state, band and COUNT.
     - ``rtl/txpll_apb.sv`` carries it: ref_lost and the lol toggle each pass two flip-flops on pclk, and STATUS reads lock, fail, state and band as 0 while the synchronised ref_lost is high, with lock and fail still in the status handshake. ``rtl/txpll_watchdog.sv`` raises ref_lost on clk_count, which runs from the oscillator. The logic bench's ref_lost case reads STATUS during the outage and requires ref_lost set and lock clear, and the sequence testbench reads STATUS with the reference lost (logic bench passed in signoff sim on 9e96d2f, sequence testbench in make logic-unit on f9ddd2c).
   * - R5
     - AC coupling keeps the tank's DC level off the lv varactor, but not vtune, which the frequency loop can rail to 0 or 2.625 V. With the RF swing the oxide sees up to 1.56 V, for as long as FAIL holds.
     - serious
     - The varactor is built of sg13_hv_nmos, whose oxide stands the whole vtune range. FAIL asserts vtune_hold.
     - The vco_core schematic carries four sg13_hv_nmos varactor groups, and the vco bench sweeps vtune from 0.5 to 2.0 V at every corner. The oxide voltage at the rails of vtune was not simulated. The sequencer raises vtune_hold on every entry to FAIL, and the logic bench asserts it high in FAIL at every clk_logic cycle.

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
     - The loop bench starts at tt, slow and fast. From a preset 50 mV off and a -6 ps start at tt, three free-running passes brought the tank to 16.00005 GHz and the loop locked at 0.369 ps, but the step error was 23.0 % (failure note on the held-out start). The same start on 59d9ff6 gives 14.0 % at slow and 46.8 % at fast (CR4).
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

Review of the corners
---------------------

The design on main at commit 59d9ff6 was read against the requirements: its netlists, the pending list, the failure notes, the README and the start-up logic. CI was run on a clean clone of it with an empty HOME. One more reader, who had no part in the plan, read the requirements and the plan as revised for the amplitude trim, and worked cases by hand from the plan's own numbers (SR-A to SR-E). The model's bandwidth and margin at tt were recomputed by hand from the gains that the model bench prints, and agree with it (6.94 MHz and 66.0 deg without the pump pole, 8.00 MHz and 58.7 deg with it). Every figure below comes from the schematics or the loop model, and none from an extracted layout.

The fixes of CR1, CR2, CR3, SR-A and SR-C are built: the revised core with a 4-bit tail trim, peakdet, the TRIM state of the sequencer, a loop start from the core's own DC values and a faster gmpump. CR5, SR-B and SR-E are built in the start-up logic, with the summed windows in LOCKED and their cases in the logic bench. Their tests below name the runs that cover them. CR4 is built in the loop bench, with the step applied to a loop in lock, and CR6 to CR8 in the set-up, the README and .ci/run. Items that belong to no row of the specification are kept in this table only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - At slow the oscillator tail is 1.11 times its critical current at code 15 (vco bench, schematic, f728dbe). 21 of the vco bench's 34 points are still growing at its 4 ns cap, and the bank rows give no figure there (vco bench, schematic, slow, 76bb0f8).
     - serious
     - The revised core of the plan (pair Nx 4, coupling capacitors of about 96 fF, wider bank switches, no fixed tank capacitor) with the amplitude trim (peakdet, a tail DAC of 1, 2, 4 and 8 units, the TRIM state). A first build met the bank rows at every corner with start-up margins of 3.04, 2.12 and 4.59 at tt, slow and fast (vco bench, schematic, ad787d8), but that commit never reached main, so the core is rebuilt from its failure note ("Loop: the revised core with the amplitude trim drifts after start and loses lock at slow").
     - Existing in part: the vco bench at every corner on the revised core (signoff sim, schematic, c42bf02) meets the bank rows (14.58 to 17.47, 13.93 to 16.75 and 15.32 to 18.26 GHz, overlap at least 174 MHz) and prints the trim code, the base amplitude and the start-up margin. The margin at code 15 is 2.80, 1.97 and 3.86 at tt, slow and fast, so slow misses its goal of 2 by 1.4 % (failure note "vco_core: start-up margin at slow just under 2 at the held trim code"). The crossings were not run on the revised core.
   * - CR2
     - At slow the model gives a closed-loop bandwidth of 3.77 MHz against the 5.6 MHz floor of the bandwidth row, with Kss 48 % and Kvco 15 % below tt (model bench, slow, 76bb0f8).
     - serious
     - The amplitude trim of CR1, which gave 6.95 MHz at slow on the first build of the revised core (model bench, f126760). The filter stays one design for every corner.
     - Existing: row bandwidth at every corner from the model bench (signoff sim, model, 7876dfd): 8.69, 6.30 and 10.02 MHz at tt, slow and fast, with the trim holding the base amplitude within 3 % of tt and gmpump's degeneration shortened for about 20 % more Kss. The filter is unchanged.
   * - CR3
     - In the loop bench the first build of the revised core drifted about 10 MHz over 15 ns after the start (16.002 to 15.991 GHz at a steady vtune, tt, f126760). It missed the lock row at tt (2.33 ps) and slipped at slow. The bench held the tank at vdda - 0.5 V, while that core's centre tap sits 80 to 200 mV lower, and the varactor gates then settle through taps of 83 kohm and 150 fF after the release.
     - serious
     - The start holds the tank and base nodes at the core's own DC values at the corner and trim code, read from an operating point of vco_core alone. If the varactor gate network is made faster as well, its loss counts in the start-up margin and its noise in the budget.
     - Existing: the drift bench (the loop bench's held start, 15 ns free-running, stretch row free_drift) gives 0.76, 1.15 and 0.49 MHz at tt, slow and fast (signoff sim, schematic, c42bf02, slow on ab1c202), so slow misses the 1 MHz goal. The start's tank and base values come from benches/core_op.sp. Rows lock and lock_tt on the revised core: met at every corner on e0e5502 (lock drift 0.211, 0.158 and 0.139 ps, agreement 14.3, 11.3 and 14.8 %).
   * - CR4
     - From the opposite start (-6 ps, vtune preset 50 mV off) the loop locks at 0.369 ps at tt, but agreement reads 23.0 % against 20 % (loop bench, schematic, 20cd269). On 59d9ff6 the same start gives 14.0 % at slow and 46.8 % at fast, with lock at 0.257 and 0.888 ps. The lock point is the mean of the last ten of 50 cycles, while the filter zero (0.9 MHz) still leaves about 15 % of the start, and the linear model sees a start of about 47 deg of the tank, where the sampled sine has 0.68 of its slope. At fast vtune rises 13 mV in 32 ns and ends about 8 mV above the vtune of the free-running passes, so the run is a phase step and a 3 MHz frequency step together, which the model started from rest does not see. Worked by hand on CI's tt run, the sine term moves the figure by 0.2 points, and a lock point 0.64 ps lower gives 5.9 %.
     - serious
     - The lock point must not depend on the start, and the row must judge a phase step alone, for example a step applied to a loop already in lock whose lock point is measured before the step. The model keeps the detector's measured large-signal characteristic.
     - Existing: the loop bench starts at the corner's lock offset, settles 11 cycles, steps the reference source by +6 ps and judges the step against the lock point of the 11 edges before it, with the model's detector following the sine. The filter charges are sized per node, so vtune and C1 start together. Row agreement reads 8.8, 14.3 and 5.8 % with lock at 0.222, 0.477 and 0.575 ps (loop bench, schematic, f82d4ac), against 16.6, 54.4 and 14.7 % with the stale offsets of 12f084e (failure note "Loop: the lock point and the phase step depended on the start"). ``make -j3 loop-starts`` runs the opposite start (-6 ps, first pass 50 mV off, 60 cycles to settle) at every corner: both rows are met with 11.8, 13.0 and 10.2 % and 0.372, 0.579 and 0.594 ps (30f453b), and the lock point that it measures lies 0.66 to 0.79 ps above the start in lock, the tail of the filter zero after 60 cycles (note "Loop bench from the opposite start").
   * - CR5
     - The logic has no summed loss-of-lock windows (R1 above), so with the oscillator 100 MHz off in LOCKED every long window reads 128 or 129 and lock stays asserted. This document marked R2 and R4 pending at 59d9ff6, although the RTL carries both.
     - serious
     - Long windows in LOCKED follow each other without a lost count and their errors are summed. Lock clears when the sum leaves 2 counts either way, within four windows for 100 MHz (SR-E). The marks of R1, R2 and R4 are renewed.
     - Existing: the logic bench's offset case steps the model tank by 100 MHz up and down at 0, 0.25, 0.5 and 0.75 of a long window and requires lock cleared, lol set and FLL within four windows, then lock again. It passed, with lock cleared 2.79 to 3.78 windows (5.70 to 7.74 us) after each step while every long window read 127 to 129 (signoff sim, 9e96d2f, RTL on the block models). The sum was first checked at window ends alone and missed two of the steps down (failure note "logic: a step inside a long window escapes the summed windows for more than four windows"), so it is also checked at every eighth of a window. The sequence testbench catches a 100 MHz drift by the sum alone. R1, R2 and R4 above are marked from a reading of the RTL.
   * - CR6
     - On a fresh machine ``make test`` fails with "No module named pytest". Only ``.ci/run`` installs requirements.txt, so the commands that the README gives do not set up what they use.
     - serious
     - The README's commands install what they use. Every make target that runs Python, ``make test`` and ``make loop`` among them, first installs requirements.txt with pip into the ``python3`` on PATH, behind a stamp under build/python for each interpreter. ``signoff`` itself runs its own Python, so only the benches need the packages.
     - Existing: a fresh clone of cebabb6 with an empty HOME, PDK_ROOT unset and a new venv without system packages first on PATH. ``make test`` installed the packages and passed 346 tests, and a second call took 12 s. ``make loop`` then met rows lock_tt, lock and agreement at tt in ``signoff sim`` (0.230 ps, 14.0 %, 27.7 CPU-min, schematic). In a second fresh clone and venv, ``make loop`` alone installed the packages and ran its bench into the first free-running pass, where it was stopped. On ed898ac the same ``make test`` fails with "No module named pytest".
   * - CR7
     - The README's table of logic cases reports false locks in code0 and edge from commit 4c3720f, while the logic bench of today passes all six cases.
     - minor
     - Every table is renewed from the run that it names. The README opens with the IP, its diagram, its results and its two commands, and the longer notes stand in doc (Results in detail, Departures from the architecture, Source tree, Block benches).
     - Existing in part: a reading of the README on 2d58c06, where every table of figures names its run and the table of logic cases lists nine cases passed by ``make logic-bench`` on bb27780 (RTL on the block models). The loop figures are renewed after the next full CI run, and the README is read again at each review.
   * - CR8
     - ``.ci/run`` takes each bench's CPU from every simulator process on the machine, read from /proc, so other runs appear in its table. Its xschem calls print Tcl errors about another kit's files because PDK is not set.
     - minor
     - The sampler of ``.ci/run`` takes the PID of ``.ci/run`` and counts only the ngspice and vvp processes whose chain of parents in /proc reaches it, keyed by bench and corner from the run folder as before. The netlisting rule sets PDK=ihp-sg13g2 and PDK_ROOT (default /opt/pdk) for xschem.
     - Existing in part: tests/test_cpu_by_bench.py finds a simulator of the test's own process counted under its bench and corner and a simulator outside the chain left out. Run on a terminal, ``make -B netlists`` printed 17 Tcl errors of the kit's rc file before the change and none after, with the same netlists. The CI log of the next full run is still to be read.
   * - SR-A
     - The first plan's tail DAC (3 bits of 2, 4 and 8 units) moved the tail 10 to 12 % a step near the fast corner's code. Its search stopped at the first code under the trip and ran at band 8 rather than at the lock code. With peakdet's spread, A_s could land 16 % under a tt part, and with the other factors at their shares the -3 dB point falls near 5.2 MHz (by hand).
     - serious
     - A 4-bit DAC of one-unit steps (3 to 7 % of the amplitude), a trip half a step above the target, and a second check at the band code that BAND leaves.
     - Existing: the vco bench prints the base amplitude at the held code and one either side, at band 8 and at the lock band, at every corner (one unit moves it by 5.2 to 5.5 % at tt, 4.5 to 4.7 % at slow and 6.0 to 6.5 % at fast, c42bf02), make trim-sweep records every code (doc/trim_sweep.md), and row bandwidth is met at every corner (7876dfd).
   * - SR-B
     - A target whose harmonic lies just beyond the bank passes the short windows and fails the long one, so the sequencer can cycle between FLL and LOCKED without raising fail. The RTL already counts a handover that ends without lock as a failed attempt (failure note on the handover loop), but the plan did not say so, and the logic bench tries only a target more than 2 counts beyond the bank (TARGET 144).
     - serious
     - The plan states the rule, and FAIL holds vtune.
     - Existing: the logic bench's harmonic case puts TARGET on the first harmonic above code 0 at vdda/2, 140 with the bench's tt values, and its reach case moves the reference until 32 times it lies 30 MHz beyond code 0 at the pump compliance, with TARGET 128. Each must end in FAIL within 41,000 reference cycles after at most two locks, every lock cleared within the bound of the summed windows. Before the fix, reach watched for 100 us on a copy of the bench locked and lost lock four times and never raised fail (9e96d2f), because a loss after confirmation was not counted against the code. A loss before lock has passed 16 long windows now counts as a failed attempt (failure note "logic: a target just beyond the bank's reach is locked and lost again without end"). harmonic reached FAIL at 15.96 us with no lock, and reach cleared its two locks after 19.15 and 19.85 us against a bound of 23.2 us and reached FAIL at 54.94 us (signoff sim, 3553280, model). The plan states the rule, and FAIL holds vtune, which the logic bench asserts at every clk_logic cycle.
   * - SR-C
     - The plan allowed a gain product of 0.75 to 1.31. With the hold delay and a 26 MHz pump pole the margin falls under 55 deg above 1.1, and the -3 dB point passes 10.4 MHz above 1.25 (loop model, by hand). The model bench gives the pump pole as 35.9, 26.1 and 43.8 MHz at tt, slow and fast today (tt on fda5b06, slow on 76bb0f8, fast on b8fdd20).
     - serious
     - The window is 0.73 to 1.2, with the pump pole at or above 35 MHz at every corner (a carry of at most 0.64 a cycle), which needs the faster gmpump.
     - Existing at the corners: the model bench prints the pump's carry and pole (none left at tt and slow, 0.39 and 74.7 MHz at fast, 7876dfd) with rows bandwidth and phase_margin (65.2, 66.0 and 60.9 deg). The crossings were not run.
   * - SR-D
     - The plan costed the loop bench at an idle machine's rate, and the reader's estimate of the whole run was 182 CPU-min.
     - minor
     - The CI run of the clean clone bears the budget out. Its loop bench took 13.8, 20.3 and 19.9 CPU-min at tt, slow and fast, and the whole run 88.9 CPU-min, under the 150 CPU-min budget. The revised core is costed again when it is built, and the two-run arrangement takes over at any corner past 30 CPU-min.
     - ``.ci/run``'s printed CPU, by bench and in all.
   * - SR-E
     - For 100 MHz of error three summed windows read 2.4 counts, which the counter can round to 2, so the loss is certain only in the fourth window.
     - minor
     - Four windows (8.2 us), and the datasheet states the bound of 2/e + 1 windows for an error of e counts a window.
     - Existing: the offset case of CR5, every step caught within 3.78 windows, and the datasheet's bring-up states the bound. With the sum checked at every eighth of a window, an error of e counts a window is caught within 3/e + 1/8 windows and under 0.1 us. The bound 2/e + 1 assumes an exact sum: with the counter's lost count and the ±2 of the rule it holds only for errors of 8/7 counts a window or more, so the datasheet gives 3/e + 1/8.

SR-D's estimate was not borne out by the measured run, so it is kept as minor.

Review of the drawn divider
---------------------------

The cases below are those of the Design review of the architecture, section Review of the drawn divider, which read the landings of the trimmed oscillator, the lock detection and the drawn divider against the requirements at main 822ed27. LR1 comes from a CI run of a clean clone of 822ed27 on a shared machine, and LR2 from the iq bench's figures.

NR3, NR4 and LR1 are built: the loop bench's cost is cut where it was spent, the vco and model benches are within their shares, the drift bench has left CI, every bench's time-out is at least 4.5 times its wall time, and both circuit faults are in signoff/txpll.toml and caught at every corner of their rows (CI run of 6ff763d). NR2 is built on 26d27a0: the windings carry the metal's coefficient, the tail's unit is a PTAT current, and every row that NR2 names is met at every corner in the CI run of that commit. NR5 is built on the commits that doc/crossings.md names. NR1 and NR6 to NR8 belong to later work and stay pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NR1
     - The planned spur bench turns only the vtune ripple into a sideband. The sampler loads the base nodes while it tracks and not while it holds, so the tank is frequency-modulated at 500 MHz with no vtune ripple at all. In the CI loop runs of 822ed27 the tank crossings folded over one reference cycle show a 500 MHz component of 74 fs at tt and 50 fs at slow (-54.7 and -58.0 dBc at 8 GHz), against about -109 dBc from the 75 nA of hold leakage. Part of it may be trap's step error, which no run has separated yet.
     - serious
     - The spur figure adds the vtune-ripple term of the detector and pump bench and the oscillator's own sideband with sspd sampling at the lock phase and vtune held. A transient figure is checked against a run at half the step, and the loop bench prints the same component from its last ten cycles.
     - Pending: rows spur and spur_stretch, and the known-answer tests of the sideband measure (square FM of known depth, a clean tone under -100 dBc, a missing crossing that fails).
   * - NR2
     - spice/coil.lib gives the windings 2.01 ohm with no temperature coefficient, where the kit's own metal resistor carries TC1 = 3.53e-3/K, so the coil keeps Q = 10 at 125 C. With the coefficient the model bench at slow on 822ed27 holds the top trim code at 0.114 V a side against 0.153 V, Kss falls from 2.39 to 1.84 uA/rad and the bandwidth to 4.77 MHz, under the row's 5.6 MHz.
     - serious
     - The windings carry the metal's coefficient with Q = 10 at 27 C, and the tail covers the slow corner at 125 C with at least two codes in reserve and a start-up margin of at least 2 at every corner. The filter is not retuned.
     - Built. The tail's unit is a PTAT current of 100 uA at tt, 120 uA at slow and 86 uA at fast, over 18 fixed units and the 4-bit DAC, and a quarter of vb's drop is PTAT as well, so the crest limits hold at every code (note "Oscillator tail reference"). The vco bench prints the coil's Q (10.01, 7.62 and 12.75 at tt, slow and fast), the held trim code and the start-up margin at trim code 15 (3.51, 2.13 and 5.57). Slow holds trim 11 of 15 on band 2. In the CI run of 26d27a0 the bank rows read 13.84 and 16.66 GHz with 173.8 MHz of overlap at slow, the bandwidth 8.29, 6.45 and 10.08 MHz, the lock drift 0.242, 0.758 and 0.567 ps and the agreement 9.1, 14.5 and 6.6 %. The trim check's bound went from three moves to six (note on the trim check's bound at slow), and tt and slow settle 15 cycles before the step (note on bands that lock near 1.0 V).
   * - NR3
     - The finishing work adds the flow, the spur bench, the noise runs and three faults to a CI that already took about 150 CPU-min (loop 26.7, 26.7 and 32.7, vco 26, model 16, drift 9), about 200 CPU-min in all. The fast loop at 32.7 CPU-min passed the 30 minutes a corner above which the specification asks for two runs, and read 28.2 in another run, so the arrangement would have flipped with the machine's load.
     - serious
     - CI keeps to 150 CPU-min with the whole specification built, by shares for each bench. The drift bench becomes a make target. The loop's arrangement at each corner is chosen by a fixed count of time points and printed.
     - Existing: the CPU and wall table of ``.ci/run`` on a clean clone of 6ff763d, 109.1 CPU-min in all with both faults and 28.8 min of wall time on 8 cores. The loop took 17.0, 20.0 and 20.0 CPU-min at tt, slow and fast (57.1 against its 66), the vco bench 12.7 (share 15), the model bench 10.8 (share 12) and 11.1 more for the model fault; before their cuts the vco and model benches took 19.3 and 12.7 in the CI run of a30cbb4 (failure note "vco and model benches over their CPU shares"). The drift bench runs as ``make -j3 drift`` (0.72, 1.11 and 0.50 MHz on 2ba7a94, recorded in doc/drift.md). The loop bench prints its arrangement from its count of planned time points, 87,419, 103,414 and 79,391 at tt, slow and fast against the 108,000 of one run at 15 ms a point. Pending: the two-run arrangement of the specification is not built, so a corner over the count stops with that message, and slow plans 96 % of it. The shares of the flow, spur and noise runs are measured when they are built.
   * - NR4
     - A fault's run leaves out stretch rows and signoff refuses a goal as a fault's check, so a slip aimed at the hold or drift bench is never caught. C1 at half its value gives 9.09, 6.69 and 10.49 MHz by the loop model, caught only at fast, and C2 at half moves no row out.
     - serious
     - The model-row fault fails at every corner, and the second circuit slip is aimed at a short bench whose row binds at every corner that it runs, in a block simulated as its schematic.
     - Existing: ``long_filter_resistor`` (R1 of lpf drawn at 15.2 um for 7.6 um) fails bandwidth at tt, slow and fast with 14.57, 11.18 and 17.17 MHz, and ``short_bias_reference`` (bias's reference resistor at half its length) fails power at tt, its only corner, with 87.45 mW (faults check of the CI run of 6ff763d, schematic). A first choice, cmlbuf's tail at four times its width, stopped the power bench's simulation instead of failing its row (failure note "Faults: cmlbuf's tail at four times its width crashes the power bench instead of failing its row").
   * - NR5
     - benches/blocks/run.sh gives the crossings the same 2.375 V as slow, and the benches pick their presets from vdd alone, so every crossing runs with slow's presets. The model bench stops with "no band preset for corner" outside tt, slow and fast, and the passive crossings are not defined.
     - serious
     - Presets are keyed by corner name, the trim code at a crossing comes from the model bench's own sequencer run there, and the model bench runs at every crossing through a configuration of its own.
     - Built. Every preset is written once in spice/presets.sp, one column a corner by corner_id, which every deck reads through its header and the loop and model benches read in Python, and no bench picks a preset from a supply. The crossings slowcold, fasthot, slowbcs and fastwcs are corners of benches/crossings.toml, each with its own corner_id and the codes that the model bench's logic run holds there. ``make crossings`` and ``make trim-sweep`` ran the vco, hold, model and block benches and the trim sweep at every crossing (doc/crossings.md, the held codes and the drive beside each figure). Every row is met there, and the misses that these runs found stand in signoff/pending: the crest Vbc of the top codes at fasthot, of band 0 and code 15 at fast and slowbcs, the bias reference's headroom at slowcold, slowbcs and fasthot, and dzpump's two DC states at vtune 0.5 V at slowcold.
   * - NR6
     - The flow writes its detailed-route DRC report before filler placement, and the platform's fill list holds decap cells, so route_drc cannot see a fill violation.
     - minor
     - Fill with the fill cells alone, and count violations on the final GDS.
     - Built. flow/config.mk sets FILL_CELLS to sg13g2_fill_1 and sg13g2_fill_2, and the flow bench counts the items of the kit's KLayout deck (main tables, no density) and antenna deck on 6_final.gds. Row route_drc reads 0 and route_antenna 0 (``signoff sim`` of the flow bench on 5eda0b2 and the CI run of 005439d, routed logic).
   * - NR7
     - clk_count is constrained at 62.5 MHz, but during band search and the FLL it follows the free-running tank, up to 18.23 GHz at code 0 at fast (71.2 MHz).
     - minor
     - Constrain clk_count at 75 MHz.
     - Built. flow/txpll_logic.sdc gives clk_count a period of 13.333 ns. Setup slack reads 1.243 ns at slow and 3.105 ns at fast (flow bench, 5eda0b2).
   * - NR8
     - With CORNERS = slow fast the flow's metrics give one worst slack over both corners.
     - minor
     - The flow bench reads setup and hold slack for each corner apart, from its own timing step.
     - Built. flow/run.sh times 6_final.odb with 6_final.spef in one OpenROAD session a corner, with only that corner's Liberty loaded, the project's SDC and its 5 % derate, and prints the four slacks: setup 1.243 and 3.105 ns, hold 0.268 and 0.051 ns at slow and fast (flow bench, 5eda0b2).
   * - LR1
     - CI on a clean clone of 822ed27 on a shared machine ended SIGNOFF FAIL. The loop bench passed its 60 minutes at every corner, so lock, lock_tt and agreement gave no value. Four free-running passes took 859 CPU-s at tt, each with two operating points of about 48 s, and a time point cost 29 ms against about 15 ms in quiet runs. The vco bench took 27 of its 30 minutes at slow. The whole run took 297 CPU-min and 76 min of wall time.
     - serious
     - The operating point is found once and every pass and the loop run start on it through .nodeset (13 Newton iterations against about 2,300). The vtune presets are the points that the passes found, so one pass serves at every corner, and fast tries the divider held first. Each bench's time-out is at least three times its wall time in a quiet CI run, and ``.ci/run`` prints each bench's CPU and wall time beside it.
     - Existing: ``signoff sim`` of the loop bench on 2ba7a94 (schematic, iqdiv extracted, a machine running 15 to 20 other simulations) took one pass at tt and fast, 67 and 91 CPU-s of passes against 387 and 525 on 822ed27 beside it, with lock 0.345 and 0.503 ps and agreement 11.6 and 6.7 % (failure note "Loop: CI on a busy machine ran the loop bench past its time-out at every corner"). The lock run itself cannot be shortened, since at tt the error after the step crosses zero only 27 cycles later. In the CI run of 6ff763d, on a machine with nothing else running, every time-out was at least 4.5 times its bench's wall time (loop 20.1 min against 90, vco 5.1 against 45, model 4.3 against 30).
   * - LR2
     - The I/Q row reads the phase of Q's fundamental against I's, which leaves out each clock's duty-cycle error. A quarter-rate serializer takes all four edges, and single edges lie up to 5.7 deg from their place at tt and 8.5 deg at slow over the mismatch run.
     - minor
     - The fundamental's phase stays the row's figure, as the customary quadrature error. The datasheet keeps the worst edge error and the duty-cycle error beside it, and the duty-cycle and quadrature correction is the next mode to add.
     - Existing in part: the iq bench prints the rising and falling edge errors and each clock's duty-cycle error, and the datasheet gives 1.9 % (I) and 2.5 % (Q) at tt over 20 samples (signoff sim, 42994a2). The correction loop is not built.

Review of the tail
------------------

The landings of the cheaper CI with two circuit faults and of the coil at temperature with the PTAT tail were read against the requirements at main 3e0a3a4, with a clean clone's CI, the loop waveforms of that run, and the oscillator run at the fast process at 125 C at both supplies with trim code 15. One more reader, who had no part in the design, hunted failures at the limits and at mode changes with the new tail and coil (TR1 to TR3). TR4 comes from the CI run.

TR1, TR3 and TR4 are built. TR2's make target, span and rows are built, fast's high end of the span and two crossings miss, and they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TR1
     - BIAS applied trim code 15 at band 0 after every reset, restart, enable and lost reference, and the TRIM search passes through the high codes. At ff, bcs and 125 C the centre tap sat 0.74 V under vdda and vb 0.97 to 1.00 V under it, and code 15 read a crest Vbc of 0.565 V at band 0 and 0.458 V at band 8. At the fast corner band 0 and code 15 read 1.585 V of Vce and 0.392 V of Vbc.
     - serious
     - Half of vb's drop is PTAT and the main reference's share is smaller, so ct - vb falls by about 0.8 mV/K instead of 1.4 mV/K. BIAS and every reset, restart, enable and lost reference put the bank at code 8, since at band 0 the two limits together leave no room at fast (Vce plus Vbc is twice the tank amplitude plus Vbe, 1.999 V there).
     - Built. ``make -j7 trim-sweep`` on ea089fb: every code at band 8 and at the searched band within 1.6 V and 0.4 V at tt, slow, fast and every crossing (largest 1.582 V and 0.372 V), and the start-up margin at slow is 2.09 (2.13 before). The vco bench's start-state point (band 8, code 15) is part of every CI run, 1.561 V and 0.364 V at fast in the CI run of 29c2606. Band 0 at the top codes, which only CTRL can apply, stays over 0.4 V at fast and fasthot and stands in signoff/pending as ctrl_band0_crest (failure note "vco_core: crest of the start state and of the top codes when hot").
   * - TR2
     - The logic trims once, and Kss follows the sampler's own swing, not the base amplitude that the trim holds. Fast read 10.08 MHz against the row's 10.4, and a part trimmed at 125 C and run at -40 C gains Kss.
     - serious
     - The loop keeps both rows over the Kss span from one trim step under the trip to the measured drift of a held code over the temperature range, in either direction.
     - The model bench measures the held code's amplitude at the other end of the temperature range and prints the bandwidth and margin at both ends of the span, rows kss_span_bandwidth_low, kss_span_bandwidth_high, kss_span_margin_low and kss_span_margin_high. ``make trim-temperature`` trims at one end and runs at the other: fast trimmed at 125 C holds its own code and reads 10.15 MHz at -40 C, slow trimmed at -40 C holds code 9 and reads 5.85 MHz at 125 C (203ad5d, note "Trim and temperature"). Pending: the sampler's gain is 1.27 times the base amplitude at fast and 0.89 at slow, so fast's span reaches 11.03 MHz (kss_span_bandwidth_high), and at the crossings fastwcs reads 10.99 MHz and slowbcs's span 5.14 MHz (crossing_fastwcs_bandwidth, crossing_kss_span). The low end, the margins and tt and slow are met (model bench on 2807e07).
   * - TR3
     - vb sat 0.810 V under vdda at ss, 2.375 V and -40 C against 0.903 V at the fast corner, because MP2 of the main reference was in triode up to 2.45 V when cold, and the vb follower's MF was in triode at fast and hot.
     - minor
     - MP1 and MP2 are 10 um wide and MB 40 um, MR and MF sit in wells of their own at their sources, and MS is 2 um long.
     - Built. The bias supply sweep from 2.3 to 2.7 V on 8ac0d83 keeps every mirror device out of triode at tt, slow, fast and every crossing, the least being MP2 with 47 mV at slowcold and 2.3 V.
   * - TR4
     - The loop bench's first free-running pass at slow ended with C1 and vtune 0.45 mV apart, so every CI run took a second pass.
     - minor
     - The preset carries C1 apart from vtune.
     - Built in the first part of these repairs: one pass at every corner in the CI run of e993754, slow planning 101,821 points.

Review of the loop on transistors
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - TL1
     - The bandwidth row read the model alone. Under phase modulation the IP read -2.28 dB at 10.4 MHz at fast.
     - serious
     - The model holds the measured delay; gmpump's gm is lower.
     - make loop-response on b057ad0: tt and slow met, fast missed by 0.07 dB.
   * - TL2
     - The response fit began 30 cycles after the tones' onset, reading slow 0.5 dB low.
     - serious
     - The fit begins after 90 cycles.
     - A test reads the sampled model through the bench's window.
