# filament-lock

filament-lock is the transmit clock IP of a 32 Gb/s quarter-rate serializer on IHP SG13G2. A sub-sampling PLL locks a 16 GHz npn13G2 LC oscillator to a 500 MHz reference (N = 32), and a CML divide-by-two delivers the 8 GHz I and Q clocks. In lock the detector samples the tank on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop with a dead-zone pump brings the oscillator to the right harmonic and goes quiet near lock. The analog domain runs at 2.5 V and the logic at 1.2 V.

```
 ref_in - refbuf -+------------------> sspd -> gmpump --+
                  +------------------> pfd -> dzpump ---+
                  |                     ^               v
                  |                     |              lpf - vtune -> vco_core + coil
                  |                     |                                 | base nodes
                  |                     |                                 +----------> sspd
                  |                     |                                 v
                  |                     |                               iqdiv - I -+-> cmlbuf -> serializer
                  |                     |                                          +-> cmldiv2 x3 -> cml2cmos -> tspc2 - fb -+-> pfd
                  |                     |                                     - Q -+-> cmlbuf -> serializer                  +-> div8 -> clk_count
                  |                     |                                          +-> cmldiv2 (dummy load)
                  +- div4 -> clk_logic
 controls (1.2 V) -> lsup x8 -> band[3:0], bias_en, vtune_hold, fll_en, ss_en      bias -> every 2.5 V block
```

## Results

Every figure is from the transistor schematics (leaf cells with junction areas and estimated wire loads, the coil as its pi model), except the bandwidth, phase margin and cold start, which come from the loop model and the logic bench fitted to block runs at the corner. Nothing is extracted yet. Figures marked signoff sim come from `signoff sim signoff/txpll.toml BENCH --corner CORNER` on the netlists of the commit named, one bench at a time on an 8-core machine. Figures marked by hand come from the block benches under `benches/blocks`, run on the netlists of commit ef516b0. The two stretch rows (jitter 1.0 ps, spur -45 dBc) have no bench yet and gate nothing.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Bank low end (GHz) | at most 15.6 | 14.32 | no figure | 15.03 | vco bench, signoff sim, 76bb0f8 |
| Bank high end (GHz) | at least 16.4 | 17.46 | no figure | 18.23 | vco bench, signoff sim, 76bb0f8 |
| Band overlap (MHz) | at least 0 | 229.4 | no figure | 301.8 | vco bench, signoff sim, 76bb0f8 |
| Power (mW) | at most 60 | 45.00 | 36.88 | 54.08 | power bench, signoff sim, b8fdd20 |
| Lock drift (ps) | at most 1 | 0.248 | 0.454 | 0.715 | loop bench, signoff sim, 76bb0f8 (80 cycles at slow) |
| Phase-step error against the model (%) | at most 20 | 17.2 | 17.5 | 22.0 | loop bench, signoff sim, same runs (transistors against model) |
| Bandwidth, closed-loop -3 dB (MHz) | 5.6 to 10.4 | 8.00 | 3.77 | 9.80 | model bench, signoff sim, tt and fast on b8fdd20, slow on 76bb0f8 (model) |
| Phase margin (deg) | at least 55 | 58.7 | 59.7 | 58.4 | model bench, same runs (model) |
| Cold start (us) | at most 20 | 12.81 | 12.83 | 12.82 | model bench through the logic bench, same runs (model) |
| Logic bench failures, cases | 0, at least 3 | 0, 6 | | | logic bench, make logic-bench, 02b3020 (RTL on the block models) |
| Unknown outputs after reset | 0 | 0 | | | reset test, make logic-reset, 02b3020 (RTL) |

Other figures of the same runs, at tt unless given:

| Figure | Value | Run |
|---|---|---|
| Lock code, vtune for 16 GHz | 6, 1.314 V (fast 10, 1.301 V; slow code 3 near 1.42 V from an 8 ns run of that point by hand on f728dbe) | vco bench, signoff sim, 76bb0f8 |
| Kvco at the lock code | 418 MHz/V (fast 386) | vco bench, signoff sim, 76bb0f8 |
| Base amplitude a side at the lock code | 0.143 V (slow 0.105 V from the same 8 ns run, fast 0.175 V) | vco bench, signoff sim, 76bb0f8 |
| Oscillator pair, largest Vce and Vbc | 1.52 V and 0.11 V (fast 1.57 V and 0.28 V) | vco bench, signoff sim, 76bb0f8 |
| Tail over its critical current, code 15 | 2.32 (slow 1.11 on f728dbe, fast 3.75) | vco bench, signoff sim, 76bb0f8 |
| CPU of the vco bench | 8.9 min (slow 16.7, fast 9.4) on a machine running six to eight other simulations, for 54,404 time steps (slow 80,480, fast 39,203) against 64,000 of the former bench at every corner | vco bench, signoff sim, tt on 4888f66, slow and fast on f728dbe |
| iqdiv clock pair, least Vce | 0.58 V (0.57 V at ss, 2.375 V, -40 C) | iqdiv block bench by hand |
| Sampler slope A_s | 0.186 V/rad (slow 0.104, fast 0.253) | sspd block bench by hand, aaf41c4 |
| Kss | 2.58 uA/rad | detector block bench by hand, aaf41c4 |
| Pump window (reference high phase) | 1.016 ns (slow 1.026, fast 1.008) | sspd block bench by hand |
| Loop start | vtune 1.3618 V at tt (slow 1.4346, fast 1.3434 V at the first reference edge), free-running within 0.1 MHz of 16 GHz at the loop's step, reference 6.0 ps from the lock point | loop bench, signoff sim, 76bb0f8 |
| Lock point, reference edge minus falling tank crossing | -13.9 ps at tt (slow -14.9 ps, fast -13.6 ps) | loop bench, signoff sim, 76bb0f8 |
| Loop gains at the lock code | Kvco 425 MHz/V, Kss 2.85 uA/rad, A_s 0.180 V/rad, base amplitude 0.144 V a side at tt (slow 361, 1.48, 0.104, 0.107; fast 400, 4.10, 0.239, 0.176) | model bench, signoff sim, as in the Loop model table |
| Pump settling pole | 35.9 MHz at tt (slow 26.1, fast 43.8) | model bench, signoff sim, as in the Loop model table |
| CPU of the loop bench | 19.3, 26.9 and 27.2 CPU-min at tt, slow and fast in all (16.3, 23.9 and 20.9 for the lock run of 50, 80 and 50 cycles) on a machine running six to eight other simulations | loop bench, signoff sim, 76bb0f8 |
| CPU of the power bench at tt | 4.3 min (17,735 points) | power bench, signoff sim, aa63f02 |
| vtune drift over 100 ns with both pumps idle, worse of handover and lock (goal at most 1 mV) | 0.22 mV (slow 0.33, fast 0.18) | hold bench, signoff sim, 7268836 |
| Largest vtune step within 100 ns of ss_en rising (goal at most 2 mV) | 0.56 mV (slow 0.83, fast 0.82) | hold bench, signoff sim, 7268836 |
| CPU of the hold bench | 1.4 to 3.0 min a corner, by machine load | hold bench, signoff sim, e2117cd and 7268836 |

Kss came out 37 % above the 3.3 uA/rad that the loop was sized for in the detector bench, which drives 0.25 V a side. At the IP's own base amplitude it is lower, as the model bench below shows.

### Loop model

The model bench (`python -m filament.modelbench`, bench model of the configuration) measures every gain of the loop at the corner and evaluates the loop model of `python/filament/model.py`, L(s) = Kss Z(s) Kvco / s with a hold delay of half a reference period and the pump's own pole. It runs five groups of short decks through the corner's header and netlist:

- vco_core loaded as in txpll, with the reference running, at the lock code 0.1 V either side of the lock vtune (Kvco and the base amplitude) and at codes 0 and 15 at vdda/2, each over one reference cycle at the loop's 1.25 ps step, with the trapezoidal frequency error taken out;
- sspd and gmpump driven at that base amplitude through 100 ohm, once with the base nodes sliding by an eighth of a tank period a cycle (A_s) and twice at fixed phases for five cycles (pump charge, Kss and the lock phase);
- lpf in an AC run (R1, C1, C2);
- pfd and dzpump fed by the bias block at offsets of 0.3 to 0.9 ns (pump current and dead zone);
- bias from bias_en through lsup (start time to 5 % of every output).

It then runs the logic bench with these figures as plusargs for its normal case. The pump's charge settles by a ratio of 0.58 to 0.72 a cycle, a pole at 26 to 44 MHz that the plan did not have, and it is part of the margin printed. Runs of signoff sim, one corner at a time on a loaded 8-core machine: tt from the CI run of a clean clone of fda5b06 (kit flip-flop pfd, so its pump and dead zone are those of the old pfd), fast on b8fdd20 and slow on 76bb0f8 (dynamic pfd):

| Figure | tt | slow | fast |
|---|---|---|---|
| Kvco at the lock code, +-0.1 V (MHz/V) | 425 | 361 | 400 |
| Base amplitude a side (V) | 0.144 | 0.107 | 0.176 |
| A_s (V/rad) | 0.180 | 0.104 | 0.239 |
| Kss (uA/rad) | 2.85 | 1.48 | 4.10 |
| Lock phase, reference edge minus falling tank crossing (ps) | -10.7 | -15.6 | -7.9 |
| Pump settling a cycle, pole (MHz) | 0.64, 35.9 | 0.72, 26.1 | 0.58, 43.8 |
| R1 (kohm), C1 (pF), C2 (pF) | 4.00, 44.8, 1.81 | 4.46, 49.3, 1.99 | 3.59, 40.3, 1.63 |
| dzpump current (uA), dead zone (ps) | 327, 460 | 201, 503 | 331, 316 |
| Bias start (ns) | 24.9 | 37.7 | 16.8 |
| Tank at codes 0 and 15, vtune 1.25 V (GHz) | 17.22, 14.53 | 16.58, 13.85 | 17.91, 15.26 |
| Crossover (MHz) | 4.61 | 2.37 | 5.62 |
| Bandwidth and margin without the pump pole | 6.94 MHz, 66.0 deg | 3.41 MHz, 65.0 deg | 8.51 MHz, 65.7 deg |
| Bandwidth, phase margin, cold start | 8.00 MHz, 58.7 deg, 12.81 us | 3.77 MHz, 59.7 deg, 12.83 us | 9.80 MHz, 58.4 deg, 12.82 us |
| CPU of the simulations (s) | 190 | 152 | 160 |

At slow the bandwidth misses by 1.8 MHz. Kss falls by 48 % against tt (base amplitude -26 %, A_s -42 %) and Kvco by 15 %.

The sspd, detector, iqdiv and divider-chain benches drive the base nodes at the IP's own base amplitude at each corner. There Kss is 2.58 uA/rad at tt, 22 % below the 3.3 uA/rad that the loop was sized for, and A_s falls by 44 % at slow and rises by 36 % at fast.

The vco bench starts every point from about 1 mV across the tank and runs it until its amplitude changes by less than 1 % and its frequency by less than 2.5 MHz between the last two 0.25 ns windows, 4 ns at most. It gives no figures when a point has not settled. At slow 21 of its 34 points are still growing at 4 ns, and the tail is only 1.11 times its critical current at code 15, so the bank rows fail at slow (failure note "vco_core: tail under twice its critical current at the slow corner").

The loop locks on transistors at every corner, every block as its schematic, in the loop bench that CI runs. The operating point holds vtune, the filter, the lsup outputs and the tank and base nodes by .ic at the design's DC values with ss_en high, and `.option rshunt=1e9` gives the latches and dynamic nodes of the 1.2 V dividers and the pfd a DC path, without which it failed at slow and fast at every vtune tried. The operating point is always found at the corner's vtune preset (the first pass walks out in 2 mV steps if it fails there), and a bench current pulse in the first half nanosecond, split between C1 and C2, moves the filter to each pass's vtune (failure note "Operating point with the tank and base nodes held"). Free-running passes at the loop's own 1.25 ps step find vtune for 16 GHz within 0.5 MHz, with the reference edges at the lock point, because the tank runs about 8 MHz faster once the sampler samples (failure note "Free-running passes with the sampler tracking"). The loop run starts 6 ps from the corner's lock point and runs 50 reference cycles, 80 at slow, where the loop is still settling over the last ten of 50. Its settling is the transistor step response, which the bench compares with the loop model started from the same error, using the gains that the model bench's block runs measure at the corner, and prints as step_error_pct. One run makes both figures at every corner: the three corners took 19.3, 26.9 and 27.2 CPU-min on a machine running six to eight other simulations, under the 30 CPU-min a corner above which the specification asks for two runs.

The loop filter's C1 is 45 pF, half again the plan's 30 pF. The pump's charge settles by about 0.64 a cycle, a pole near 36 MHz that the plan did not have, and with 30 pF the margin was 54.3, 51.8 and 53.5 degrees at tt, slow and fast. The lower zero brings it to 58.4 to 59.7 degrees at every corner ("Loop: phase margin short at every corner").

At slow the closed-loop bandwidth is 3.77 MHz against 5.6 MHz. Kss and Kvco both fall there, and no gain common to every corner can meet the row while fast is at 9.8 MHz. A revised core with the amplitude trim of the plan (a tail DAC, a peak detector that tracks the corner and a sequencer step in BIAS) brought the model to 8.85, 6.95 and 9.43 MHz and met the bank rows at every corner, but it drifted after the loop bench's start and did not hold lock at tt and slow, so it is not in the design ("Loop: the revised core with the amplitude trim drifts after start and loses lock at slow").

The pfd is built of its own dynamic flip-flops, because the kit flip-flops lost reference edges from 0.75 ns of offset at slow. Its idle state is held by .ic through the operating point. dzpump clamps its bias while fll_en is low, since the loop bench never runs the frequency loop and the pfd otherwise kept an UP pulse far beyond the dead zone that left charge on vtune ("pfd: dynamic flip-flops break the whole IP's operating point", "dzpump: pump switches toggle in lock with fll_en low").

Plots: doc/plots/tuning_curves.png, the 16 bands at tt, drawn by `python -m filament.vco --plot` from the vco bench run above (`make tuning-curves` redraws it), and doc/plots/lock_transient.png, the edge error of the loop run at tt above (schematic, f7b072e; `make loop` redraws it).

## Use

The main job runs the closed loop at tt on transistors through `signoff sim`, the loop bench's free-running passes and then 50 reference cycles (about 20 min of CPU on one core), and copies its lock transient into doc/plots:

    make loop

The loop gains measured at tt and the loop model's bandwidth, margin and cold start (about 4 CPU-min):

    make model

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

- vco_core has two ports more than the architecture lists, ct (the coil centre tap, fed through the rppd drop inside vco_core) and vb (the base bias from the bias block).
- The sub-sampling pump window is the reference high phase (1 ns), not a 250 ps pulse, because no circuit in the detector can hold a short pulse to the 3 % that the loop gain budget needs. gm was scaled for Kss near 3.2 uA/rad (it is now 4.59 uA/rad at tt), and the reference duty cycle must be 50 +- 1.5 %.
- The varactor is built of sg13_hv_nmos, since vtune itself can reach either rail when the frequency loop rails, which a thin oxide would not stand.
- The oscillator tail is 2.3 mA, not about 4 mA, because a larger tail takes the pair past Vce 1.6 V or Vbc 0.4 V at the fast corner.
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
| kss_ua_per_rad | 3.3 | the value the loop was sized for |
| lock_phase_ps | -13.8 | loop bench at tt, the reference edge before the falling crossing |
| r1_kohm, c1_pf, c2_pf | 4, 30, 1.8 | the filter |
| dz_pump_ua, dead_zone_ps | 20, 500 | the frequency loop pump |
| bias_start_ns, vdda_v, divider_delay_ps | 200, 2.5, 250 | |

Each case resets the design and presets the models, so a case run alone repeats its run inside all. Every case that locks ends with a hold, and every reference edge from 1,500 cycles after lock to the end of the hold must lie within 1 ps of the lock point. The lock bit only bounds the window count to 1 in 128, so this check is what tells a phase lock from a false one. The normal case prints cold_start_us only when it passes.

| Case | Run | Checks beyond the hold |
|---|---|---|
| normal | cold start at 500 MHz, 25,000 reference cycles in lock | prints cold_start_us (reset release to lock), ref_lost and fll_en low throughout, STATUS and COUNT |
| ref_lost | reference stopped for 1,500 cycles in lock | ref_lost within 1,500 cycles, RESET with vtune held, STATUS, relock |
| beyond | TARGET 144 (18 GHz), the first harmonic more than 2 counts above code 0 | FAIL without a lock, held with vtune held, lock after a restart at TARGET 128 |
| code0 | reference at 543.5 MHz, 17.393 GHz, which only code 0 reaches | lock on code 0 |
| edge | reference at 445.0 MHz, 14.240 GHz, code 15 with vtune near 0.6 V | lock on code 15 |
| drift | divider delay up by 100 ps in 1 ps steps after lock | lock held with fll_en low |

At every clk_logic cycle the bench asserts that no output is unknown, that lock is asserted only in LOCKED and never with fll_en, that fail is asserted only in FAIL, that vtune_hold is high in BAND and FAIL and low in FLL, HANDOVER and LOCKED, that fll_en is low outside FLL, HANDOVER and LOCKED, and that ss_en is high only in HANDOVER and LOCKED. ss_en may rise only on the step from FLL to HANDOVER, after a 64-cycle window that the bench counts itself within 1 of TARGET/4. The bench prints the time spent in each state of each case, then failures and cases. The command bench logic of signoff/txpll.toml runs every case and the reset test, and the model checks in benches/logic/models_tb.sv (run by the tests) hold each model to known answers.

| Case | Result | Lock |
|---|---|---|
| normal | passed | cold start 12.82 us, phase lock 0.26 us after lock |
| ref_lost | passed | ref_lost 1.05 us after the reference stopped, relock 12.90 us after it returned |
| beyond | passed | FAIL, then lock after the restart |
| code0 | false lock | tank still 36 MHz above the harmonic after the hold |
| edge | false lock | tank still 35 MHz below the harmonic after the hold |
| drift | passed | lock held through the drift |

These are the figures of the logic bench on the models and bench of commit 4c3720f, with the start-up logic at commit 2b84006 of its branch, tt defaults (model, 15 s of CPU on a loaded machine). In code0 and edge the frequency loop is still ringing 30 to 40 MHz from the harmonic when the long window confirms lock, so fll_en falls outside the pull-in range of the sub-sampling loop, which then needs 20 to 25 us to pull in by itself. With a frequency loop pump of 60 uA every case passes (failure note "Lock asserted before the sub-sampling loop pulls in").
