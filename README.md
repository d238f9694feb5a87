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

The oscillator's tail is 18 fixed units and a DAC of 1, 2, 4 and 8 units set by trim[3:0]. A unit is 100 uA at tt from a PTAT reference, so the tail follows the coil's loss, whose windings carry the metal's temperature coefficient (note "Oscillator tail reference"). peakdet compares the base amplitude with a trip that tracks the corner, and the start-up logic trims the tail so that the amplitude, and with it the sampler's gain, is the same at every corner. This is what closes the bandwidth row at the slow corner.

## Results

The I/Q divider is drawn (layout/iqdiv.tcl), passes the kit's DRC deck and LVS, and every bench that holds it simulates its extracted netlist (Magic, wire capacitance to every net). Every other block is its transistor schematic (leaf cells with junction areas and estimated wire loads, the coil as its pi model). The Source column says which: "schematic, iqdiv extracted" for a bench of the whole IP or the output path, "extracted" for the divider alone, and "model" for the rows that come from the loop model and the logic bench fitted to block runs at the corner. Every figure in the table comes from one run of `.ci/run` on a clean clone of 2b86aea with an empty HOME, except the closed-loop gains, which come from `make -j3 loop-response` on b057ad0, whose circuits are those of 2b86aea. The CI run ended SIGNOFF PASS for signoff/iqdiv.toml and SIGNOFF OPEN for signoff/txpll.toml, with every failure in `signoff/pending`. The two stretch rows (jitter 1.0 ps, spur -45 dBc) have no bench yet and gate nothing.

| Row | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Bank low end (GHz) | at most 15.6 | 14.57 | 13.84 | 15.33 | vco | schematic, iqdiv extracted |
| Bank high end (GHz) | at least 16.4 | 17.45 | 16.67 | 18.25 | vco | schematic, iqdiv extracted |
| Band overlap (MHz) | at least 0 | 243.8 | 172.7 | 321.2 | vco | schematic, iqdiv extracted |
| Power (mW) | at most 60 | 49.53 | | | power | schematic, iqdiv extracted |
| Lock drift (ps) | at most 1 | 0.324 | 0.805 | 0.686 | loop | schematic, iqdiv extracted |
| Phase-step error against the model (%) | at most 20 | 5.6 | 14.3 | 8.7 | loop | schematic, iqdiv extracted, against the model |
| I/Q phase error, worst of 20 mismatch samples (deg) | at most 4 | 1.64 | | | iq | schematic, iqdiv extracted |
| I/Q phase error without mismatch (deg) | at most 4 | 0.035 | 0.028 | 0.026 | iq | schematic, iqdiv extracted |
| I/Q phase error of the divider alone, worst of 20 samples (deg) | at most 4 | 1.65 | | | iqdiv (signoff/iqdiv.toml) | extracted |
| Bandwidth, closed-loop -3 dB (MHz) | 5.6 to 10.4 | 9.76 | 6.34 | 9.77 | model | model |
| Closed-loop gain at 5.6 and 10.4 MHz on transistors (dB) | over -3.01, under -3.01 | +0.04, -3.33 | -2.64, -8.20 | +0.15, -2.94 (missed) | loop-response, outside CI | schematic, iqdiv extracted |
| Phase margin (deg) | at least 55 | 61.6 | 62.9 | 62.8 | model | model |
| Bandwidth over the Kss span, low and high end (MHz) | 5.6 to 10.4 | 8.66, 10.47 (pending) | 5.63, 7.27 | 8.89, 10.61 (pending) | model | model |
| Phase margin over the Kss span, low and high end (deg) | at least 55 | 62.5, 60.9 | 63.4, 62.0 | 63.2, 62.3 | model | model |
| Cold start (us) | at most 20 | 13.58 | 13.96 | 13.71 | model through the logic bench | model |
| Logic bench failures, cases | 0, at least 3 | 0, 12 | | | logic | RTL on the block models |
| Unknown outputs after reset | 0 | 0 | | | logic, reset test | RTL |
| Logic setup slack at the slow and fast Liberty corners, 5 % derate (ns) | at least 0 | | 1.243 | 3.105 | flow | routed logic, extracted parasitics |
| Logic hold slack (ns) | at least 0 | | 0.268 | 0.051 | flow | routed logic, extracted parasitics |
| Logic DRC and antenna violations on the final GDS | 0, 0 | 0, 0 | | | flow | routed logic |

The Kss span runs from one trim step under peakdet's trip to the trip, widened either way by the held code's amplitude drift to the other end of the temperature range. Its high end at fast and at tt misses its row, because the sampler's gain is higher when cold while the trim holds the base amplitude, and stands in `signoff/pending` ([Trim and temperature](doc/trim_temperature.md)).

The loop model holds the delay from the sample to the centre of the pump's charge, which the model bench measures at every corner (2.63, 3.39 and 2.23 ns at tt, slow and fast), with Kss taken at the detector's zero and Kvco at the lock vtune. The response bench checks it on the whole IP by modulating the reference's phase at both ends of the bandwidth row ([Closed-loop response on transistors](doc/loop_response.md)). On transistors tt and slow lie within the row, slow's gain at 5.6 MHz 0.37 dB over -3.01 dB, but fast's gain at 10.4 MHz lies 0.07 dB over -3.01 dB, a -3 dB point just above 10.4 MHz where the model reads 9.77 MHz. The miss is outside CI, whose CPU the bench would exceed, and stands in `signoff/pending` with its three attempts.

The I/Q benches drive the base nodes at the trimmed base amplitude and the vb of each corner. The I/Q phase error is the phase of Q's fundamental against I's at the serializer's clock pins. The duty-cycle error of each clock is outside the row and reaches 1.9 % (I) and 2.5 % (Q) over the same 20 samples at tt, and single edges lie up to 5.7 deg from their place. The drawn divider is 78.6 um by 56.4 um, with 172.3 fF of wiring ([I/Q divider layout](doc/iqdiv_layout.md)).

The figures behind these rows, the loop model's gains at each corner, the loop bench and the plots are in [Results in detail](doc/results.md). Ports, registers and bring-up are in the [datasheet](doc/datasheet.md).

## Use

The main job runs the closed loop at tt on transistors through `signoff sim`, the loop bench's free-running passes and then 55 reference cycles with a 6 ps phase step after the fifteenth (one core, 21.1 CPU-min at tt in the CI run of 2b86aea, one free-running pass of it), and copies its lock transient into doc/plots:

    make loop

The tests of the measurement code, the CI's CPU sampler and the logic testbenches:

    make test

Both targets, like every other target that runs Python, first install requirements.txt with pip into the `python3` on PATH, which is also the Python that the benches of `signoff` run. A stamp under build/python, one for each interpreter, makes the second call quick. Where the system's Python is externally managed, put a venv first on PATH. The project also needs these tools on PATH, none of which it contains:

| Tool | Used by |
|---|---|
| `signoff` | every bench and the verdict |
| ngspice | the benches and part of the tests |
| xschem | the netlists of the leaf cells |
| Icarus Verilog (iverilog, vvp) | the logic testbenches, the reset test and the logic bench |
| Yosys with read_slang | the generic synthesis of the logic and the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts at FLOW_HOME (default /opt/orfs/flow) with the ihp-sg13g2 platform | the flow bench of the logic |
| Magic and KLayout | the layout of iqdiv (`make layout`), the pictures of the layouts and the DRC of the routed logic |
| A Python with the klayout module at PYTHON_EXE (default /opt/eda/bin/python3) | the kit's DRC and antenna decks on the routed logic |
| IHP SG13G2 PDK under PDK_ROOT (default /opt/pdk) | the netlists and every SPICE bench |
| Python 3 with pip, make | the measurement code and the targets |

The project is signed off with `signoff`, a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

Further targets:

| Target | Runs | CPU |
|---|---|---|
| `make model` | the loop gains measured at tt and the loop model's bandwidth, margin and cold start, and the Kss span | 7.8 CPU-min (model bench at tt in the CI run of 2b86aea, 474 s of it simulation, 194 s of that for the span's runs) |
| `make -j2 trim-temperature` | the model bench at fast trimmed at 125 °C and run at -40 °C, and at slow trimmed at -40 °C and run at 125 °C, recorded in [Trim and temperature](doc/trim_temperature.md). The run step takes the trim step's held code in MODEL_BENCH_TRIM, which any run of the model bench reads in place of the corner's trim preset | 284 and 322 CPU-s of simulation at fast, 305 and 297 at slow (203ad5d) |
| `make -j7 trim-sweep` | every trim code at band 8, at the searched band and at band 0 at tt, slow, fast and each crossing, recorded in [Amplitude trim sweep](doc/trim_sweep.md) | 4.5 to 6.4 CPU-min a corner (ea089fb) |
| `make -j8 crossings` | the vco, hold and model benches and every block bench at each crossing of the specification's ranges, recorded in [Crossings](doc/crossings.md) | model 5.6 to 6.6 with the span, the block benches 12.6 to 13.8 CPU-min a crossing (3228db4, a loaded machine); vco and hold not recorded |
| `make -j4 tuning-curves` | nine vtune points at each of the 16 codes at tt, doc/plots/tuning_curves.png and the tables of [Tuning curves at tt](doc/tuning_curves.md) | 28.6 CPU-min in four runs (8a6adaf) |
| `make -j3 loop-response` | the whole IP in lock with the reference phase-modulated at 5.6 and 10.4 MHz at every corner, recorded in [Closed-loop response on transistors](doc/loop_response.md) | 56.4, 57.1 and 70.3 CPU-min at tt, slow and fast, 71.9 min of wall time on 8 cores with nothing else running (b057ad0) |
| `make -j3 drift` | the loop bench's held start free-running for 15 ns at every corner, recorded in [Free-running drift](doc/drift.md) | 2.8, 2.6 and 3.1 CPU-min at tt, slow and fast (2ba7a94) |
| `make -j3 loop-starts` | the loop bench from the opposite start at every corner, recorded in [Loop bench from the opposite start](doc/loop_starts.md) | 29.9, 29.9 and 41.0 CPU-min at tt, slow and fast (30f453b) |
| `make layout` | the GDS of the drawn iqdiv under build/gds, which signoff checks and extracts | seconds |
| `make layout-plot` | doc/plots/iqdiv_layout.png from that GDS | seconds |
| `make logic-synth` | the generic synthesis of the logic, which fails on a latch or a multiple driver | |
| `make logic-reset` | the reset test | |
| `make logic-bench` | the logic bench closed around the block models, every case (LOGIC_CASE picks one case, LOGIC_ARGS passes model plusargs fitted at a corner) | about 19 CPU-s (make logic-bench, cebabb6) |
| `make logic-flow` | the flow bench's script into build/flow: the stock OpenROAD flow, slack at each corner, DRC and antennas ([Start-up logic](doc/logic.md), Layout flow) | 7.4 CPU-min on one thread (signoff sim of the flow bench, 5eda0b2), 4.4 of it in OpenROAD, Yosys and KLayout in the CI run of 005439d |
| `make logic-layout-plot` | doc/plots/logic_layout.png from the GDS of `make logic-flow` | seconds |

`.ci/run` installs its apt packages, builds every netlist, runs `make test` (which installs the Python packages), runs `signoff run` on each configuration in `signoff/`, and prints the CPU of the simulators and the flow's tools (OpenROAD, Yosys, KLayout) by bench and corner, the CPU of the whole run and `signoff/pending`. The CPU table counts only the tools that descend from `.ci/run` itself, so other runs on the machine do not appear in it.

The CI run of 2b86aea that the results table quotes took 150.5 CPU-min in all and 43.7 min of wall time on 8 cores, the three faults of signoff/txpll.toml included, with the three runs of `make -j3 loop-response` beside it throughout. Its table, which `.ci/run` prints at the end:

| Bench | CPU-min | tt | slow | fast | Wall (min) | Time-out (min) | Time-out over wall |
|---|---|---|---|---|---|---|---|
| loop | 65.6 | 21.1 | 22.3 | 22.2 | 25.5 | 90 | 3.5 |
| model | 21.3 | 7.8 | 6.5 | 7.0 | 10.7 | 30 | 2.8 |
| model, fault long_filter_resistor | 17.9 | 6.4 | 5.5 | 6.0 | 6.7 | 30 | 4.5 |
| vco | 17.7 | 4.8 | 7.0 | 5.9 | 10.0 | 45 | 4.5 |
| flow (no corner, one thread) | 5.2 | | | | 6.3 | 30 | 4.7 |
| power (tt only) | 4.0 | 4.0 | | | 4.6 | 40 | 8.7 |
| power, fault short_bias_reference | 3.2 | 3.2 | | | 3.2 | 40 | 12.7 |
| hold | 2.8 | 1.0 | 0.9 | 1.0 | 1.4 | 10 | 7.4 |
| iq (three corners and 20 samples at tt) | 2.9 | | | | 0.3 | 15 | 57 |
| iqdiv (20 samples at tt) | 2.0 | | | | 0.2 | 15 | 81 |
| logic (no corner) | 0.6 | | | | 0.9 | 5 | 5.4 |
| logic, fault unsigned_lock_sum | 0.5 | | | | 0.5 | 5 | 9.7 |
| all simulators and flow tools | 143.5 | | | | | | |

The rest of the 150.5 CPU-min is the build, `make test` and the Python and signoff processes around the tools, among them the flow's make and the Python wrapper of the kit's DRC decks, which the sampler does not count. The machine was loaded by the response runs, so these figures are above a quiet run's, and the model bench's wall time stood at 2.8 times under its time-out of 30 min; the time-out is now 40 min. The model bench's pump runs grew with the delay's switch and the span's pump runs, which take its share from 17.0 to 21.3 CPU-min here, and the faults rerun it. That leaves nothing of CI's 160 CPU-min for the spur bench and the noise runs on this count, so they will need cuts elsewhere. Every loop corner is under the specification's 30 CPU-min, so a 2-core machine needs about 75 min by CPU. The loop bench plans its time points before it runs (93,795, 101,797 and 79,365 at tt, slow and fast, within the 108,000 of one run at 15 ms a point) and prints the arrangement that the count gives; the two-run arrangement of the specification is not built, and a corner over the count stops with that message. Every corner took one free-running pass.

The same work is not always the same CPU on this machine: the loop bench is the same in the CI runs of a30cbb4 and 6ff763d, and took 49.4 and 57.1 CPU-min (14.5, 17.4 and 17.5 against 17.0, 20.0 and 20.0 at tt, slow and fast), the first with other simulations running beside it.

## Presets

Every bench takes its presets from spice/presets.sp, one column a corner in the order of corner_id, which each corner of the signoff configurations carries (0 tt, 1 slow, 2 fast, 3 to 6 the crossings of benches/crossings.toml). The decks read them as .param lines through the header, and the loop and model benches read the same file. No bench picks a preset from a supply or a temperature.

| Preset | What it is | Source |
|---|---|---|
| preset_band, preset_trim | band and trim code that the sequencer holds | the model bench's logic run at the corner (band_code_logic, trim_code_logic) |
| preset_vtune, preset_c1 | the operating point of vtune and of C1 behind R1 | the loop bench's free-running passes at tt, slow and fast; the logic run's lock vtune at the crossings |
| preset_lock_offset_ps | reference edge minus the falling tank crossing at the loop bench's start | the loop bench's settling |
| preset_amp, preset_vbdrop | base amplitude a side at the held codes, and vb's drop below vdda, which the benches of iqdiv, the output path and the sampler drive | the model bench's base_amp_v and the bias block bench's vb_drop_v at the corner |

## Faults

Each fault is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug, and the faults check passes only if the named check then fails. In the CI run of 2b86aea:

| Fault | Patch | Caught by | Figures with the fault |
|---|---|---|---|
| long_filter_resistor | R1 of lpf drawn at 15.2 um for 7.6 um (7.86, 8.79 and 7.03 kohm) | bandwidth at tt, slow and fast | 15.96, 11.33 and 17.32 MHz (phase margin 40.3, 44.6 and 44.6 deg), model |
| short_bias_reference | bias's reference resistor at half its length | power (tt, its only corner) | 81.41 mW |
| dropped_riser_via (signoff/iqdiv.toml) | the via from each hold-base riser to its output bus left out of the iqdiv layout | lvs | |

| unsigned_lock_sum | the sum of long-window errors in LOCKED extends the running sum with zeros instead of its sign | logic_bench | 2 failures, both in the reach case, where the band steps away from the target after a lost lock and no FAIL comes, RTL on the block models |

## Documents

- [Datasheet](doc/datasheet.md): ports, performance, registers and bring-up
- [I/Q divider layout](doc/iqdiv_layout.md): the drawn iqdiv, its floorplan, symmetry and sign-off
- [Results in detail](doc/results.md): the figures behind the results, the loop model, the loop bench, plots
- [Start-up logic](doc/logic.md): txpll_logic, its states, its testbenches and its layout flow
- [Amplitude trim sweep](doc/trim_sweep.md): every trim code at each corner
- [Trim and temperature](doc/trim_temperature.md): the Kss span of trim and temperature, and a trim at one end of the temperature range run at the other
- [Crossings](doc/crossings.md): every bench at the crossings of the specification's ranges, with the held codes and the drive
- [Tuning curves at tt](doc/tuning_curves.md): nine vtune points at every band code
- [Free-running drift](doc/drift.md): the loop bench's held start free-running at every corner, outside CI
- [Loop bench from the opposite start](doc/loop_starts.md): the lock point and the phase step from -6 ps and a vtune preset 50 mV off
- [Closed-loop response on transistors](doc/loop_response.md): the whole IP's gain at both ends of the bandwidth row under reference phase modulation, outside CI
- [Design review](doc/design_review.rst): the faults found in review, their fixes and what covers them
- [Departures from the architecture](doc/architecture_departures.md)
- [Source tree](doc/source_tree.md)
- [Block benches](doc/block_benches.md)
- doc/failures: one note a design failure, with its cause and fix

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
| normal | passed | cold start 13.57 us, trim 5 on the tt defaults |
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
