# filament-lock

filament-lock is the transmit clock IP of a 32 Gb/s quarter-rate serializer on IHP SG13G2. A sub-sampling PLL locks a 16 GHz npn13G2 LC oscillator to a 500 MHz reference (N = 32), and a CML divide-by-two delivers the 8 GHz I and Q clocks. In lock the detector samples the tank on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop with a dead-zone pump brings the oscillator to the right harmonic and goes quiet near lock. The analog domain runs at 2.5 V and the logic at 1.2 V.

```
 ref_in - refbuf -+------------------> sspd -> gmpump --+
                  +------------------> pfd -> dzpump ---+
                  |                     ^               v
                  |                     |              lpf - vtune -> vco_core + coil
                  |                     |                                 | base nodes
                  |                     |                                 +----------> sspd
                  |                     |                                 +----------> peakdet - amp_high -> logic
                  |                     |                                 v
                  |                     |                               iqdiv - I -+-> cmlbuf -> serializer
                  |                     |                                          +-> cmldiv2 x3 -> cml2cmos -> tspc2 - fb -+-> pfd
                  |                     |                                     - Q -+-> cmlbuf -> serializer                  +-> div8 -> clk_count
                  |                     |                                          +-> cmldiv2 (dummy load)
                  +- div4 -> clk_logic
 controls (1.2 V) -> lsup x12 -> band[3:0], trim[3:0], bias_en, vtune_hold, fll_en, ss_en      bias -> every 2.5 V block
```

The oscillator's tail is 15 fixed units of 100 uA and a DAC of 1, 2, 4 and 8 units set by trim[3:0]. peakdet compares the base amplitude with a trip that tracks the corner, and the start-up logic trims the tail so that the amplitude, and with it the sampler's gain, is the same at every corner. This is what closes the bandwidth row at the slow corner.

## Results

Every figure is from the transistor schematics (leaf cells with junction areas and estimated wire loads, the coil as its pi model), except the bandwidth, phase margin and cold start, which come from the loop model and the logic bench fitted to block runs at the corner. Nothing is extracted yet. Figures marked signoff sim come from `signoff sim signoff/txpll.toml BENCH --corner CORNER` on the sources of the commit named, one bench at a time on an 8-core machine running five to eight other simulations. The two stretch rows (jitter 1.0 ps, spur -45 dBc) have no bench yet and gate nothing.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Bank low end (GHz) | at most 15.6 | 14.58 | 13.93 | 15.32 | vco bench, signoff sim, c42bf02 |
| Bank high end (GHz) | at least 16.4 | 17.47 | 16.75 | 18.26 | vco bench, same runs |
| Band overlap (MHz) | at least 0 | 244.4 | 174.1 | 323.1 | vco bench, same runs |
| Power (mW) | at most 60 | 48.72 | | | power bench, signoff sim, c42bf02 |
| Lock drift (ps) | at most 1 | 0.211 | 0.158 | 0.139 | loop bench, signoff sim, e0e5502 |
| Phase-step error against the model (%) | at most 20 | 14.3 | 11.3 | 14.8 | loop bench, same runs (transistors against model) |
| Bandwidth, closed-loop -3 dB (MHz) | 5.6 to 10.4 | 8.69 | 6.30 | 10.02 | model bench, signoff sim, 7876dfd (model) |
| Phase margin (deg) | at least 55 | 65.2 | 66.0 | 60.9 | model bench, same runs (model) |
| Cold start (us) | at most 20 | 13.56 | 13.44 | 13.70 | model bench through the logic bench, same runs (model) |
| Logic bench failures, cases | 0, at least 3 | 0, 9 | | | logic bench, make logic-bench, bb27780 (RTL on the block models) |
| Unknown outputs after reset | 0 | 0 | | | reset test, make logic-reset, bb27780 (RTL) |

The tt figures of the vco bench were read by its post again after the post's lock-code tie was mended (commit after c42bf02), from the same run. Other figures of the same runs:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Trim code that the sequencer holds | 9 | 15 | 5 | model bench through the logic bench, 7876dfd, and the vco bench's presets |
| peakdet trip, base amplitude a side (V) | 0.1560 | 0.1579 | 0.1540 | model bench, 7876dfd |
| peakdet trip in its block bench (V) | 0.1549 | 0.1561 | 0.1534 | benches/blocks/peakdet.sp by hand, 8327728 (0.1545 slow and cold, 0.1521 fast and hot at low supply) |
| Base amplitude a side at the lock band, held code and one either side (V) | 0.1449, 0.1528, 0.1607 | 0.1461, 0.1527, none above 15 | 0.1375, 0.1463, 0.1553 | vco bench, as above |
| Base amplitude a side at band 8, held code and one either side (V) | 0.1389, 0.1465, 0.1542 | 0.1266, 0.1325, none above 15 | 0.1451, 0.1546, 0.1639 | vco bench, as above |
| Tail over its critical current, code 15 at the held code (goal 2) | 2.80 | 1.97 | 3.86 | vco bench, as above |
| Oscillator pair, largest crest Vce and Vbc over the held code and one either side (V) | 1.461, 0.097 | 1.428, 0.062 | 1.464, 0.127 | vco bench, as above |
| Lock code, vtune and Kvco in the vco bench | 6, 0.94 V, 345 MHz/V | 3, 1.24 V, 381 MHz/V | 12, 1.44 V, 354 MHz/V | vco bench, as above |
| Free-running drift after the first 2 ns of 15 ns (MHz), goal 1 | 0.76 | 1.15 | 0.49 | drift bench, signoff sim, c42bf02 (slow on ab1c202) |
| vtune drift over 100 ns with both pumps idle, goal 1 mV | 0.16 mV | | | hold bench, signoff sim, c42bf02 |
| Largest vtune step within 100 ns of ss_en rising, goal 2 mV | 0.84 mV | | | hold bench, signoff sim, c42bf02 |

The trim sweep of every code at band 8 and at the lock band at each corner is in doc/trim_sweep.md (`make trim-sweep`, run on 9d47223 before peakdet loaded the base nodes, so its amplitudes read about 5 % above those of the runs above).

### Loop model

The model bench (`python -m filament.modelbench`, bench model of the configuration) measures every gain of the loop at the corner and evaluates the loop model of `python/filament/model.py`, L(s) = Kss Z(s) Kvco / s with a hold delay of half a reference period and the pump's own pole. It runs six groups of short decks through the corner's header and netlist:

- vco_core loaded as in txpll at the preset band and trim code, with the reference running, 0.1 V either side of the lock vtune (Kvco and the base amplitude), at codes 0 and 15 at vdda/2, and at band 8 one trim code either side of the held one (the amplitude model of the logic bench), each over one reference cycle at the loop's 1.25 ps step, with the trapezoidal frequency error taken out;
- sspd and gmpump driven at that base amplitude through 100 ohm, once with the base nodes sliding by an eighth of a tank period a cycle (A_s) and twice at fixed phases for five cycles (pump charge, Kss, the lock phase and the pump's settling);
- lpf in an AC run (R1, C1, C2);
- pfd and dzpump fed by the bias block at offsets of 0.3 to 0.9 ns (pump current and dead zone);
- bias from bias_en through lsup (start time to 5 % of every output);
- peakdet on 16 GHz base nodes, its trip found by a bisection of five steps in one transient.

It then runs the logic bench with these figures as plusargs for its normal case, and prints the cold start and the trim code that the sequencer holds. Runs of signoff sim on 7876dfd, one corner at a time:

| Figure | tt | slow | fast |
|---|---|---|---|
| Band and trim preset, lock vtune (V) | 7, 9, 1.42 | 3, 15, 1.31 | 12, 5, 1.50 |
| Kvco at the lock code, +-0.1 V (MHz/V) | 416 | 406 | 411 |
| Base amplitude a side (V) | 0.152 | 0.156 | 0.148 |
| A_s (V/rad) | 0.176 | 0.139 | 0.187 |
| Kss (uA/rad) | 3.58 | 2.43 | 4.25 |
| Lock phase of the detector alone (ps) | -10.8 | -15.0 | -8.1 |
| Pump carry a cycle, pole (MHz) | 0, none | 0, none | 0.39, 74.7 |
| R1 (kohm), C1 (pF), C2 (pF) | 4.00, 44.8, 1.81 | 4.46, 49.3, 1.99 | 3.59, 40.3, 1.63 |
| dzpump current (uA), dead zone (ps) | 289, 440 | 201, 503 | 331, 316 |
| Bias start (ns) | 27.9 | 39.2 | 399 |
| Crossover (MHz) | 5.64 | 4.19 | 5.98 |
| Bandwidth, phase margin, cold start | 8.69 MHz, 65.2 deg, 13.56 us | 6.30 MHz, 66.0 deg, 13.44 us | 10.02 MHz, 60.9 deg, 13.70 us |
| CPU of the simulations (s) | 351 | 389 | 426 |

With the trim the base amplitude stays within 3 % of tt at every corner, where the untrimmed core ran 26 % low at slow and 22 % high at fast. Kss still falls by 32 % at slow, because the sampler's slope falls with temperature, but the row is met with 0.7 MHz to spare. The bias start at fast is set by peakdet's 25 uA output, which settles over 400 ns at -40 C. It still lies inside the 0.5 us of BIAS, and the bias deck runs 3 us so that it can be measured at all.

gmpump's charge used to carry 0.64 to 0.72 of a cycle into the next, a pole at 26 to 36 MHz, because its pMOS output mirror gates took 4.4 ns to settle. Shorter mirrors (a quarter of the gate area at the same W/L) settle within a cycle at tt and slow and leave 0.39 at fast, where the held difference itself creeps through sspd's sampling-level resistors (failure note "gmpump: charge settles over several cycles"). Without the pole's peaking the bandwidth fell to 7.4 MHz at tt and 5.4 MHz at slow, so the degeneration halves went from 63 to 46 um for about 20 % more Kss. The filter is unchanged.

The loop locks on transistors at every corner, every block as its schematic, in the loop bench that CI runs. The operating point holds vtune, the filter, the lsup outputs, the pfd's idle state and the tank and base nodes by .ic, with ss_en high. The tank and base values come from an operating point of vco_core alone at the corner, band and trim code (benches/core_op.sp), never from an offset below vdda, because a hold off the core's centre tap steps the tank's common mode on release (failure note "Loop: the revised core with the amplitude trim drifts after start and loses lock at slow"). peakdet's replica loop and rectifier nodes are held at that deck's values too, since the whole IP's operating point failed with them free (failure note "peakdet: the whole IP's operating point fails with the detector free"). Free-running passes at the loop's own 1.25 ps step find vtune for 16 GHz within 0.5 MHz, and the loop run starts 6 ps from the corner's lock point and runs 50 reference cycles. Its settling is the transistor step response, which the bench compares with the loop model started from the same error, using the gains that the model bench's block runs measure at the corner, and prints as step_error_pct. The three corners took 19.3, 21.4 and 28.5 CPU-min in all on a machine running five to eight other simulations, under the 30 CPU-min a corner above which the specification asks for two runs, and the loop settled at -12.2, -17.7 and -10.1 ps from the falling tank crossing.

The drift bench runs the same held start free for 15 ns with the reference held low and prints the tank's drift after the first 2 ns. It is a bench of its own because it took the loop bench past 30 CPU-min at slow and fast (failure note "Loop: the drift run takes the slow and fast corners past 30 CPU-min").

Plots: doc/plots/tuning_curves.png, the 16 bands at tt on the revised core before peakdet loaded the base nodes (`make tuning-curves`), and doc/plots/lock_transient.png, the edge error of the loop run at tt above (schematic, e0e5502; `make loop` redraws it).

## Use

The main job runs the closed loop at tt on transistors through `signoff sim`, the loop bench's free-running passes and then 50 reference cycles (about 20 min of CPU on one core), and copies its lock transient into doc/plots:

    make loop

The loop gains measured at tt and the loop model's bandwidth, margin and cold start (about 6 CPU-min):

    make model

Every trim code at band 8 and at the lock band at each corner, recorded in doc/trim_sweep.md (about 27 CPU-min):

    make trim-sweep

The tests of the measurement code and the logic testbenches:

    make test

The logic alone, its generic synthesis (which fails on a latch or a multiple driver), its reset test, and the logic bench closed around the block models (every case in about 15 s of CPU; LOGIC_CASE picks one case, LOGIC_ARGS passes model plusargs fitted at a corner):

    make logic-synth logic-reset logic-bench

All but the logic targets need the machine's ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT, and Python 3 with the packages in requirements.txt. `.ci/run` installs the packages, builds every netlist, runs the tests, runs `signoff run` on each configuration in `signoff/`, and prints the simulator's CPU by bench and corner, the CPU of the whole run and `signoff/pending`.

The project is signed off with `signoff`, a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, one xschem schematic a block |
| spice | the top level txpll, the wire estimates that txpll and the vco bench share, the coil model, and behavioural blocks kept as design aids outside the signed-off netlist |
| benches | the vco bench, the stimulus of the whole IP that the loop and power benches use, the hold bench of the blocks on vtune, the behavioural loop, the circuits of the model bench under benches/model, and one bench a block under benches/blocks (below) |
| rtl | the start-up logic txpll_logic in SystemVerilog, one module a file (doc/logic.md) |
| benches/logic | the reset test, the testbenches of the logic and the logic bench closed around the block models |
| models | real-number models of the blocks around the start-up logic, one module a file |
| python/filament | measurement code, the vco bench post-processing, the coil sizing, the driver of the loop and power benches, the loop model and the model bench |
| tests | tests of the measurement code and the loop bench driver, with their inputs in tests/cases |
| signoff | the configuration, the locked limits (also those of the drawn iqdiv, whose configuration is not built yet) and the pending list |
| doc | datasheet, design review, plots and the notes of design failures |

## Departures from the architecture

- The sub-sampling pump window is the reference high phase (1 ns), not a 250 ps pulse, because no circuit in the detector can hold a short pulse to the 3 % that the loop gain budget needs. gm was scaled for Kss near 3.2 uA/rad (it is now 4.59 uA/rad at tt), and the reference duty cycle must be 50 +- 1.5 %.
- The varactor is built of sg13_hv_nmos, since vtune itself can reach either rail when the frequency loop rails, which a thin oxide would not stand.
- Each DAC unit of the oscillator tail is steered into the centre tap while its trim bit is low, so the centre-tap resistor carries 30 units at every code and the pair's crest voltages do not follow the trim (failure note "vco_core: crest Vbc over 0.4 V at the top trim codes at fast").
- peakdet takes the common mode for its replica from the base nodes through 25 kohm resistors, because it has no vb port, and its bias output ib_pk is one 25 uA unit, not 100 uA.
- sspd samples with thin-oxide switches on a 0.2 V level behind its emitter followers, driven at 1.2 V, and only the pump window goes through its fast level shifter. dzpump decides the dead zone at 1.2 V and crosses to 2.5 V as currents, with no voltage level shifter.
- A handover that ends without lock counts as a failed attempt at that code, and a second one steps the code like two missed short windows, so a target just beyond the bank ends in FAIL (failure note on the handover loop). bias_en stays high while the reference is lost, since the watchdog runs on the oscillator.
- div8 and div4 are ripples of TSPC stages instead of kit flip-flops, and lsup drives its output from the latch node, to keep the closed-loop deck affordable (failure note "Closed-loop simulation cost").

## Block benches

The block benches are plain ngspice decks, run by hand from their folder with the kit's `.spiceinit` beside them and `PDK=ihp-sg13g2`. Each loads its block with the next stage of txpll.

| Bench | Measures |
|---|---|
| bias.sp | output currents, vb and its load step |
| lsup.sp | static level shift, delays and leakage |
| refbuf.sp | reference edges and duty cycle into the real receivers |
| sspd.sp | held differential voltage against the reference delay, pump window |
| gmpump.sp | transconductance, offset, leakage and charge per window |
| detector.sp | mean pump current against phase, refbuf to lpf (Kss) |
| lpf.sp | filter impedance against the ideal network |
| pfd.sp | UP and DN pulse widths against the reference to fb offset |
| dzpump.sp | pump currents, dead zone, hold divider and off leakage |
| fll.sp | pfd, dzpump and filter, pump charge against the offset |
| peakdet.sp | trip amplitude by bisection, settling after a step across it, chatter, base-node load, supply current |
| iqdiv.sp | I and Q from a 16 GHz base-node clock, clock-pair headroom |
| cmlbuf.sp | 8 GHz buffer into the serializer's clock pin |
| cmldiv2.sp | 8 GHz divide-by-two into a second cmldiv2 |
| divchain.sp | divider chain from the base nodes to the 1 GHz CMOS clock |
| cml2cmos.sp | 1 GHz conversion into tspc2 |
| tspc2.sp | 1 and 1.5 GHz clocks divided to fb |
| div8.sp | clk_count frequency and duty from fb |
| div4.sp | clk_logic frequency and duty from the reference |

## Logic bench

The logic bench closes txpll_logic around real-number models of the blocks in Icarus. The oscillator follows f = f0 / sqrt(1 + a code) at vdda/2 plus Kvco (vtune - vdda/2), and fb and clk_count are taken from its integrated phase at a 100 ps step, with each edge interpolated inside the step. The sampler holds the tank difference (the sine of the tank phase) on each rising reference edge, and gmpump turns it into one packet of Kss times the phase error times Tref in the reference high phase, pumping into vtune for a positive difference. dzpump conducts only while one of UP and DN has outlasted the dead zone, and its hold switch (1 kohm) pulls vtune to vdda/2. Both pumps stop 0.5 V from either rail. The filter is solved exactly over each step, and once no charge comes and its capacitors agree within 1 uV it waits for the next packet and relaxes exactly over the wait. The model values reach the bench as plusargs, with these tt defaults:

| Plusarg | Default | Source |
|---|---|---|
| f_code0_ghz, f_code15_ghz | 17.194, 14.511 | vco bench at tt, schematic, signoff sim on the sources of 29372eb, midway between its 1.0 and 1.5 V points |
| kvco_mhz_per_v | 417 | the same run, at the lock code |
| kss_ua_per_rad | 4.53 | detector block bench |
| lock_phase_ps | -13.8 | loop bench at tt, the reference edge before the falling crossing |
| r1_kohm, c1_pf, c2_pf | 4, 45, 1.8 | the filter |
| dz_pump_ua, dead_zone_ps | 186, 540 | dzpump block bench, UP and DN within 1 uA |
| bias_start_ns, vdda_v, divider_delay_ps | 200, 2.5, 250 | |
| amp_trim0_band8_v, amp_slope_per_trim, amp_slope_per_band, amp_trip_v, peakdet_settle_ns | 0.120, 0.045, -0.01, 0.155, 40 | provisional (Start-up logic, Trim in the logic bench), and the model bench passes its own fit |

Each case resets the design and presets the models, so a case run alone repeats its run inside all. Every case that locks ends with a hold, and every reference edge from 1,500 cycles after lock to the end of the hold must lie within 1 ps of the lock point. The lock bit only bounds the window count to 1 in 128, so this check is what tells a phase lock from a false one. The normal case prints cold_start_us only when it passes.

| Case | Run | Checks beyond the hold |
|---|---|---|
| normal | cold start at 500 MHz, 25,000 reference cycles in lock | prints cold_start_us (reset release to lock), ref_lost and fll_en low throughout, STATUS and COUNT |
| ref_lost | reference stopped for 1,500 cycles in lock | ref_lost within 1,500 cycles, RESET with vtune held, STATUS, relock |
| beyond | TARGET 144 (18 GHz), the first harmonic more than 2 counts above code 0 | FAIL without a lock, held with vtune held, lock after a restart at TARGET 128 |
| code0 | reference at 543.5 MHz, 17.393 GHz, which only code 0 reaches | lock on code 0 |
| edge | reference at 445.0 MHz, 14.240 GHz, code 15 with vtune near 0.6 V | lock on code 15 |
| drift | divider delay up by 100 ps in 1 ps steps after lock | lock held with fll_en low |
| offset | tank moved 100 MHz up and back down in lock, at 0, 0.25, 0.5 and 0.75 of a long window, every lock held 17 long windows before the next step | lock cleared, lol set and FLL within four long windows (8.19 us) of each step, then lock again on the same code with fail low |
| harmonic | TARGET 140 (17.5 GHz), the first harmonic above code 0 at vdda/2 | FAIL within 41,000 reference cycles after at most two locks, every lock cleared within the bound of the summed windows, then FAIL held |
| reach | reference at 548.0 MHz, 17.537 GHz, 30 MHz beyond code 0 at the pump compliance, TARGET 128 | as harmonic |
| trim, trim_low, trim_top | the amplitude at 1, 0.8 and 0.6 of the plusarg, and in trim a restart with the trim forced | the trim that the sequencer holds |

At every clk_logic cycle the bench asserts that no output is unknown, that lock is asserted only in LOCKED and never with fll_en, that fail is asserted only in FAIL, that vtune_hold is high in BAND and FAIL and low in FLL, HANDOVER and LOCKED, that fll_en is low outside FLL, HANDOVER and LOCKED, and that ss_en is high only in HANDOVER and LOCKED. ss_en may rise only on the step from FLL to HANDOVER, after a 64-cycle window that the bench counts itself within 1 of TARGET/4. The bench prints the time spent in each state of each case, then failures and cases. The command bench logic of signoff/txpll.toml runs every case and the reset test, and the model checks in benches/logic/models_tb.sv (run by the tests) hold each model to known answers.

In LOCKED the long windows follow each other with no lost count, and lock also clears when the sum of their errors leaves ±2 counts. An error of e counts a window (125 MHz a count) is caught within 3/e + 1/8 windows and under 0.1 us (Start-up logic, Lock and its loss). A loss before lock has passed 16 long windows is a failed attempt at the code, and two failed attempts step the code, so a tank just beyond the bank ends in FAIL (Start-up logic, Code steps and FAIL).

| Case | Result | Lock |
|---|---|---|
| normal | passed | cold start 13.57 us, trim 5 |
| ref_lost | passed | relock after the reference returned |
| beyond | passed | FAIL, then lock after the restart |
| harmonic | passed | no lock, FAIL 15.96 us after reset release on code 0 |
| reach | passed | two locks on code 0 with the tank 0.245 counts a window short, cleared after 19.15 and 19.85 us against a bound of 23.2 us, FAIL 54.94 us after reset release |
| code0 | passed | lock on code 0 |
| edge | passed | lock on code 15 |
| drift | passed | lock held through the drift |
| offset | passed | lock cleared 2.79 to 3.78 windows (5.70 to 7.74 us) after the eight steps, relock on code 6 after each |
| trim | passed | trim 5, then lock on a forced trim of 13 |
| trim_low | passed | trim 12 with 0.8 of the amplitude |
| trim_top | passed | trim 15 with 0.6 of the amplitude, the check held at its bound |

These are the figures of `signoff sim signoff/txpll.toml logic` on commit 3553280 with the tt defaults (model): failures 0, cases 12, and 0 unknown outputs in the reset test. The amplitude and peakdet plusargs and the three trim cases are described in the start-up logic notes (Start-up logic, Trim in the logic bench).
