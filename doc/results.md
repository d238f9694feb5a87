# Results in detail

These are the figures behind the rows of the README's results. Each table names its run. The oscillator table comes from the CI run of 26d27a0, with iqdiv as its extracted layout. The tables of the loop model come from runs on the schematics before iqdiv was drawn and before the coil carried its temperature coefficient, and the datasheet gives the loop figures of the CI run of 26d27a0. Every figure comes from the transistor schematics (leaf cells with junction areas and estimated wire loads, the coil as its pi model) unless its run says model or extracted. A run named signoff sim is `signoff sim signoff/txpll.toml BENCH --corner CORNER` on the sources of the commit named.

## Oscillator, trim and hold

The coil's windings carry the metal's temperature coefficient and the tail's unit is a PTAT current (note "Oscillator tail reference"). The figures come from the CI run of 26d27a0 (schematic, iqdiv extracted) unless the Run column names another.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Coil Q at 16 GHz | 10.01 | 7.62 | 12.75 | vco bench |
| Band and trim code that the sequencer holds | 7, 6 | 2, 11 | 12, 4 | model bench through the logic bench, and the presets |
| peakdet trip, base amplitude a side (V) | 0.1561 | 0.1580 | 0.1542 | model bench |
| Base amplitude a side at the vco bench's lock band, held code and one either side (V) | 0.1415, 0.1490, 0.1565 | 0.1509, 0.1574, 0.1638 | 0.1422, 0.1503, 0.1588 | vco bench |
| Base amplitude a side at band 8, held code and one either side (V) | 0.1358, 0.1431, 0.1503 | 0.1275, 0.1332, 0.1388 | 0.1495, 0.1579, 0.1670 | vco bench |
| Tail over its critical current at trim code 15 and band code 15 (goal 2) | 3.51 | 2.13 | 5.57 | vco bench |
| Oscillator pair, largest crest Vce and Vbc over the held code and one either side (V) | 1.413, 0.137 | 1.350, 0.166 | 1.481, 0.127 | vco bench |
| Lock code, vtune and Kvco in the vco bench | 6, 0.98 V, 347 MHz/V | 2, 1.00 V, 386 MHz/V | 12, 1.44 V, 352 MHz/V | vco bench |
| Free-running drift after the first 2 ns of 15 ns (MHz), goal 1 | 0.71 | 1.21 | 0.47 | make drift, 7cd98a0, at the former band 6, 2 and 11 presets |
| vtune drift over 100 ns with both pumps idle, goal 1 mV | 0.069 mV | 0.228 mV | 0.156 mV | hold bench, CI run of e993754 |
| Largest vtune step within 100 ns of ss_en rising, goal 2 mV | 0.742 mV | 0.552 mV | 0.936 mV | hold bench, CI run of e993754 |

The trim sweep of every code at band 8, at the searched band and at band 0 at each corner and crossing is in [Amplitude trim sweep](trim_sweep.md) (`make trim-sweep` on 32510ad and 059b166), and every bench at the crossings in [Crossings](crossings.md).

## Loop model

The model bench (`python -m filament.modelbench`, bench model of the configuration) measures every gain of the loop at the corner and evaluates the loop model of `python/filament/model.py`, L(s) = Kss Z(s) Kvco / s with a hold delay of half a reference period and the pump's own pole. It runs six groups of short decks through the corner's header and netlist:

- vco_core loaded as in txpll at the preset band and trim code, with the reference running, 0.1 V either side of the lock vtune (Kvco and the base amplitude), at codes 0 and 15 at vdda/2, each over one reference cycle, and at band 8 one trim code either side of the held one (the amplitude model of the logic bench) for 1 ns after the reference starts, all at the loop's 1.25 ps step, with the trapezoidal frequency error taken out;
- sspd and gmpump driven at that base amplitude through 100 ohm, once with the base nodes sliding by an eighth of a tank period a cycle (A_s) and twice at fixed phases for five cycles (pump charge, Kss, the lock phase and the pump's settling);
- lpf in an AC run (R1, C1, C2);
- pfd and dzpump fed by the bias block at offsets of 0.3 to 0.9 ns (pump current and dead zone);
- bias from bias_en through lsup (start time to 5 % of every output);
- peakdet on 16 GHz base nodes, its trip found by a bisection of five steps in one transient at 2.5 ps, and the swing at the found amplitude read in a run of its own at 1.25 ps.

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

## Loop bench

The loop locks on transistors at every corner, every block as its schematic, in the loop bench that CI runs. The operating point holds vtune, the filter, the lsup outputs, the pfd's idle state and the tank and base nodes by .ic, with ss_en high. The tank and base values come from an operating point of vco_core alone at the corner, band and trim code (benches/core_op.sp), never from an offset below vdda, because a hold off the core's centre tap steps the tank's common mode on release (failure note "Loop: the revised core with the amplitude trim drifts after start and loses lock at slow"). peakdet's replica loop and rectifier nodes are held at that deck's values too, since the whole IP's operating point failed with them free (failure note "peakdet: the whole IP's operating point fails with the detector free"). Free-running passes at the loop's own 1.25 ps step find vtune for 16 GHz within 0.2 MHz. A bench current pulse moves the filter to each pass's vtune, and each pass sizes the charge into C1 and into vtune from what each node took in the pass before, so the two land within 0.3 mV of each other and R1 carries no current (failure note "Loop: the lock point and the phase step depended on the start"). The loop run starts at the corner's lock offset, settles 11 reference cycles, and the reference source then moves every later edge by +6 ps. The lock point is the mean error of the 11 edges before the step, and the settling after it is the transistor step response, which the bench compares with the loop model started from rest with the same 6 ps and the detector's sine, using the gains that the model bench's block runs measure at the corner, and prints as step_error_pct. The run goes on for 40, 50 and 35 cycles after the step at tt, slow and fast, and the lock row reads the last ten. On f82d4ac (signoff sim, schematic, a machine running six to nine other simulations) the runs met both rows with 8.8, 14.3 and 5.8 % and 0.222, 0.477 and 0.575 ps, and locked at -11.44, -14.45 and -9.27 ps from the falling tank crossing. They took 28.7, 32.3 and 38.8 CPU-min in all on that machine. CI's run is the figure that counts against the 30 CPU-min a corner above which the specification asks for two runs, and is given in the README. The opposite start is recorded in [Loop bench from the opposite start](loop_starts.md).

In the CI run of e993754 the preset carried C1 apart from vtune by the split that the sampler gives vtune in the first half nanosecond, and every corner took one free-running pass (93,819, 101,821 and 79,389 planned points at tt, slow and fast). The loop met both rows with 9.6, 14.1 and 7.9 % and 0.226, 0.753 and 0.588 ps, and took 19.4, 22.1 and 20.5 CPU-min. In the CI run of 6ff763d, with the extracted divider, the operating point stored once and one free-running pass a corner, the loop met both rows with 11.6, 18.7 and 6.7 % and 0.345, 0.547 and 0.503 ps, locked at -11.37, -14.40 and -9.20 ps from the falling tank crossing, and took 17.0, 20.0 and 20.0 CPU-min (14.5, 17.4 and 17.5 for the same bench in the CI run of a30cbb4). In the CI run of 01378b2, with several passes and an operating point each, it took 23.0, 23.0 and 28.1 CPU-min for about the same figures. The start tries each vtune with the divider's outputs free and then held at their balanced value (failure note "Loop bench: operating point with the extracted divider").

## I/Q benches

The iq bench drives the output path at 16 GHz from the base-node swing of the corner through 100 ohm: iqdiv, both cmlbuf into the serializer's clock pins behind 200 um of wire, the feedback cmldiv2 pair on I and the dummy cmldiv2 on Q. It counts 8 output cycles after 16 clock cycles of start-up and prints the phase of Q's fundamental against I's (the mean of the rising and falling edge errors), the two edge errors and the duty-cycle error of each clock. The base nodes swing at the trimmed amplitude of the lock code, 0.150, 0.153 and 0.144 V a side at tt, slow and fast (the model bench's base_amp_v in the CI run of 01378b2; 0.150, 0.153 and 0.145 V in that of 6ff763d). The iqdiv bench of signoff/iqdiv.toml does the same at the divider's own outputs. Runs of signoff sim on 42994a2:

| Figure | tt | slow | fast |
|---|---|---|---|
| I/Q phase error without mismatch, serializer pins (deg) | 0.034 | 0.030 | 0.026 |
| Rising and falling edge errors without mismatch (deg) | 0.011, -0.080 | 0.063, -0.122 | -0.010, -0.042 |
| Duty-cycle error of I and Q without mismatch (%) | -0.07, -0.09 | -0.06, -0.11 | -0.08, -0.09 |
| Worst over 20 mismatch samples: I/Q phase error (deg) | 1.75 | 2.72 | 1.49 |
| Worst over the same samples: edge error (deg), duty-cycle error of I and Q (%) | 5.66, 1.9, 2.5 | 8.53, 3.1, 4.0 | |
| I/Q phase error of the divider alone, worst over 20 samples (deg) | 1.71 | | |

In the CI run of e993754 the benches drive the amplitudes and vb of spice/presets.sp (0.149, 0.158 and 0.152 V a side), and read 1.77 deg worst over the 20 samples at tt, 0.034, 0.029 and 0.026 deg without mismatch, 1.73 deg for the divider alone, duty-cycle errors up to 1.9 and 2.5 % and single edges up to 5.7 deg from their place. The row iq_phase runs its samples at tt only; the slow and fast samples above come from `--corner slow` and `--corner fast`. The kit's HBT mismatch scales each instance's emitter area by one random factor, and the buffers' input pairs are not the main term: Nx = 2, Nx = 4 or two one-emitter devices a side left the worst sample where it was (failure note "iqdiv layout: systematic I/Q error of the first draw").

## Drift

The drift bench runs the same held start free for 15 ns with the reference held low and prints the tank's drift after the first 2 ns. It first left the loop bench because it took the loop past 30 CPU-min at slow and fast (failure note "Loop: the drift run takes the slow and fast corners past 30 CPU-min"), and has since left CI, since its one row is a stretch row. `make -j3 drift` runs it at every corner, and its results are recorded in [Free-running drift of the loop bench's start](drift.md).

## Plots

[plots/tuning_curves.png](plots/tuning_curves.png) shows the 16 bands at tt from nine vtune points a code (`make -j4 tuning-curves` on 8a6adaf, schematic, tabled in [Tuning curves at tt](tuning_curves.md)), and [plots/lock_transient.png](plots/lock_transient.png) the edge error of the loop run at tt, with the 6 ps step after the fifteenth edge and the last ten cycles shaded (loop bench in the CI run of e993754, schematic, iqdiv extracted; `make loop` redraws it).
