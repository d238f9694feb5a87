# Results in detail

These are the figures behind the rows of the README's results. Each table names its run. The oscillator table comes from the CI run of 29c2606 and the loop model table from the CI run of 2b86aea, with iqdiv as its extracted layout. Every figure comes from the transistor schematics (leaf cells with junction areas and estimated wire loads, the coil as its pi model) unless its run says model or extracted. A run named signoff sim is `signoff sim signoff/txpll.toml BENCH --corner CORNER` on the sources of the commit named.

## Oscillator, trim and hold

The coil's windings carry the metal's temperature coefficient and the tail's unit is a PTAT current (note "Oscillator tail reference"). The figures come from the CI run of 29c2606 (schematic, iqdiv extracted) unless the Run column names another. The base bias has half of vb's drop PTAT since 8ac0d83, and BIAS starts the oscillator at band 8.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Coil Q at 16 GHz | 10.01 | 7.62 | 12.75 | vco bench |
| Band and trim code that the sequencer holds | 7, 7 | 2, 11 | 12, 4 | model bench through the logic bench, and the presets |
| peakdet trip, base amplitude a side (V) | 0.1561 | 0.1580 | 0.1542 | model bench |
| Base amplitude a side at the vco bench's lock band, held code and one either side (V) | 0.1477, 0.1553, 0.1623 | 0.1465, 0.1529, 0.1592 | 0.1417, 0.1497, 0.1584 | vco bench |
| Base amplitude a side at band 8, held code and one either side (V) | 0.1417, 0.1489, 0.1559 | 0.1232, 0.1288, 0.1343 | 0.1490, 0.1574, 0.1662 | vco bench |
| Tail over its critical current at trim code 15 and band code 15 (goal 2) | 3.49 | 2.09 | 5.56 | vco bench |
| Oscillator pair, largest crest Vce and Vbc over the start state (band 8, trim code 15), the held code and one either side (V) | 1.509, 0.184 | 1.479, 0.012 | 1.561, 0.364 | vco bench |
| Lock code, vtune and Kvco in the vco bench | 6, 0.98 V, 344 MHz/V | 2, 0.99 V, 384 MHz/V | 12, 1.44 V, 353 MHz/V | vco bench |
| Free-running drift after the first 2 ns of 15 ns (MHz), goal 1 | 0.71 | 1.21 | 0.47 | make drift, 7cd98a0, at the former band 6, 2 and 11 presets |
| vtune drift over 100 ns with both pumps idle, goal 1 mV | 0.064 mV | 0.221 mV | 0.130 mV | hold bench |
| Largest vtune step within 100 ns of ss_en rising, goal 2 mV | 0.743 mV | 0.540 mV | 0.931 mV | hold bench |

The trim sweep of every code at band 8, at the searched band and at band 0 at each corner and crossing is in [Amplitude trim sweep](trim_sweep.md) (`make trim-sweep` on ea089fb), and every bench at the crossings in [Crossings](crossings.md).

## Loop model

The model bench (`python -m filament.modelbench`, bench model of the configuration) measures every gain of the loop at the corner and evaluates the loop model of `python/filament/model.py`, L(s) = Kss Z(s) Kvco exp(-s D) / s, where D is the delay from the sample to the centre of the charge that it moves. It runs six groups of short decks through the corner's header and netlist:

- vco_core loaded as in txpll at the preset band and trim code, with the reference running, 20 mV either side of the lock vtune (Kvco, the base amplitude and the base nodes' mean level), at codes 0 and 15 at vdda/2, each over one reference cycle, and at band 8 one trim code either side of the held one (the amplitude model of the logic bench) for 1 ns after the reference starts, all at the loop's 1.25 ps step, with the trapezoidal frequency error taken out;
- sspd and gmpump driven at that base amplitude and level through 100 ohm, once with the base nodes sliding by an eighth of a tank period a cycle (A_s and the sampler's zero), and twice with the reference 1/64 of a tank period before that zero, the first run moving to as far after it at the fourth edge. The difference of the two runs gives Kss as the charge a cycle per radian at the zero, and the centre in time of that charge gives D; the second run places the lock point;
- lpf in an AC run (R1, C1, C2);
- pfd and dzpump fed by the bias block at offsets of 0.3 to 0.9 ns (pump current and dead zone);
- bias from bias_en through lsup (start time to 5 % of every output);
- peakdet on 16 GHz base nodes, its trip found by a bisection of five steps in one transient at 2.5 ps, and the swing at the found amplitude read in a run of its own at 1.25 ps.

It then runs the logic bench with these figures as plusargs for its normal case, and prints the cold start and the trim code that the sequencer holds. It also measures the held code's amplitude at the other end of the temperature range and the code below it, for the Kss span (note "Trim and temperature"). The CI run of 2b86aea:

| Figure | tt | slow | fast |
|---|---|---|---|
| Band and trim preset, lock vtune (V) | 7, 7, 1.448 | 2, 11, 1.023 | 12, 4, 1.499 |
| Kvco at the lock vtune, +-20 mV (MHz/V) | 430 | 424 | 411 |
| Base amplitude a side, mean base level (V) | 0.155, 1.500 | 0.153, 1.203 | 0.151, 1.733 |
| A_s (V/rad) | 0.182 | 0.129 | 0.196 |
| Kss at the detector's zero (uA/rad) | 3.59 | 2.17 | 4.29 |
| Delay from sample to the centre of the charge (ns) | 2.63 | 3.39 | 2.23 |
| Lock phase of the detector alone (ps) | -11.0 | -14.6 | -8.4 |
| R1 (kohm), C1 (pF), C2 (pF) | 4.00, 44.8, 1.81 | 4.46, 49.3, 1.99 | 3.59, 40.3, 1.63 |
| dzpump current (uA), dead zone (ps) | 286, 416 | 208, 488 | 325, 285 |
| Bias start (ns) | 287 | 269 | 278 |
| Crossover (MHz) | 5.82 | 3.93 | 6.04 |
| Bandwidth, phase margin, cold start | 9.76 MHz, 61.6 deg, 13.58 us | 6.34 MHz, 62.9 deg, 13.96 us | 9.77 MHz, 62.8 deg, 13.71 us |
| Bandwidth over the Kss span, low and high end (MHz) | 8.66, 10.47 | 5.63, 7.27 | 8.89, 10.61 |
| CPU of the simulations (s), the span's share | 474, 194 | 398, 115 | 424, 106 |

The delay is the first moment of the charge that a step of the sampled phase moves, so it takes in the pump's window (the reference high phase, about 0.35 to 1.5 ns after the edge), the settling of gmpump's mirrors and the share of each sample that sspd's sampling level keeps for the next cycles. It is 1.1 to 1.7 reference cycles, where the model used to hold half a cycle, and its peaking raises the bandwidth. Against this model the whole IP under reference phase modulation (`make loop-response` on b057ad0) reads 0.1 to 0.2 dB more gain at tt, up to 0.5 dB more at fast at 10.4 MHz and 0.5 to 0.6 dB less at slow ([Closed-loop response on transistors](loop_response.md)).

With the trim the base amplitude stays within 3 % of tt at every corner, but Kss still falls by 40 % at slow, because the sampler's slope falls with temperature and its followers sit 0.30 V lower, and it rises by 19 % at fast. The same slope takes the Kss span's high end over the row at tt and fast (note "Trim and temperature"). The bias start of 269 to 287 ns is set by peakdet's 25 uA output and lies inside the 0.5 us of BIAS, and the bias deck runs 3 us so that it can be measured at all.

gmpump's degeneration halves are 52.5 um of 0.5 um rppd, set so that the transistor loop with its delay stays under 10.4 MHz at fast. Shortening the delay instead, with faster mirrors or a sampling level without memory, cost slow more bandwidth than fast (failure note "Loop: the transistor loop's bandwidth above 10.4 MHz at fast"). The filter is unchanged.

## Loop bench

The loop locks on transistors at every corner, every block as its schematic, in the loop bench that CI runs. The operating point holds vtune, the filter, the lsup outputs, the pfd's idle state and the tank and base nodes by .ic, with ss_en high. The tank and base values come from an operating point of vco_core alone at the corner, band and trim code (benches/core_op.sp), never from an offset below vdda, because a hold off the core's centre tap steps the tank's common mode on release (failure note "Loop: the revised core with the amplitude trim drifts after start and loses lock at slow"). peakdet's replica loop and rectifier nodes are held at that deck's values too, since the whole IP's operating point failed with them free (failure note "peakdet: the whole IP's operating point fails with the detector free"). Free-running passes at the loop's own 1.25 ps step find vtune for 16 GHz within 0.2 MHz. A bench current pulse moves the filter to each pass's vtune, and each pass sizes the charge into C1 and into vtune from what each node took in the pass before, so the two land within 0.3 mV of each other and R1 carries no current (failure note "Loop: the lock point and the phase step depended on the start"). The loop run starts at the corner's lock offset, settles 11 reference cycles, and the reference source then moves every later edge by +6 ps. The lock point is the mean error of the 11 edges before the step, and the settling after it is the transistor step response, which the bench compares with the loop model started from rest with the same 6 ps and the detector's sine, using the gains that the model bench's block runs measure at the corner, and prints as step_error_pct. The run goes on for 40, 50 and 35 cycles after the step at tt, slow and fast, and the lock row reads the last ten. On f82d4ac (signoff sim, schematic, a machine running six to nine other simulations) the runs met both rows with 8.8, 14.3 and 5.8 % and 0.222, 0.477 and 0.575 ps, and locked at -11.44, -14.45 and -9.27 ps from the falling tank crossing. They took 28.7, 32.3 and 38.8 CPU-min in all on that machine. CI's run is the figure that counts against the 30 CPU-min a corner above which the specification asks for two runs, and is given in the README. The opposite start is recorded in [Loop bench from the opposite start](loop_starts.md).

In the CI run of 2b86aea, with the model holding the measured delay, every corner took one free-running pass (93,795, 101,797 and 79,365 planned points at tt, slow and fast). The loop met both rows with 5.6, 14.3 and 8.7 % and 0.324, 0.805 and 0.686 ps, locked at -11.33, -14.53 and -9.24 ps from the falling tank crossing, and took 21.1, 22.3 and 22.2 CPU-min with three response runs beside it. In the CI run of 29c2606, on the base bias with half of vb's drop PTAT, tt and slow took one free-running pass and fast two (93,819, 101,821 and 83,944 planned points at tt, slow and fast). The loop met both rows with 6.9, 19.7 and 8.5 % and 0.186, 0.768 and 0.567 ps, locked at -11.47, -14.47 and -9.21 ps from the falling tank crossing, and took 19.0, 20.9 and 21.6 CPU-min. Slow's agreement is 0.3 % inside its row. The fast operating point now refuses a start that left C1 off the preset, which the transient fallback of ngspice did with the divider held (failure note "Loop bench: extra free-running passes on the new base bias"). In the CI run of e993754, on the former base bias, the loop met both rows with 9.6, 14.1 and 7.9 % and 0.226, 0.753 and 0.588 ps. In the CI run of 6ff763d, with the extracted divider, the operating point stored once and one free-running pass a corner, the loop met both rows with 11.6, 18.7 and 6.7 % and 0.345, 0.547 and 0.503 ps, locked at -11.37, -14.40 and -9.20 ps from the falling tank crossing, and took 17.0, 20.0 and 20.0 CPU-min (14.5, 17.4 and 17.5 for the same bench in the CI run of a30cbb4). In the CI run of 01378b2, with several passes and an operating point each, it took 23.0, 23.0 and 28.1 CPU-min for about the same figures. The start tries each vtune with the divider's outputs free and then held at their balanced value (failure note "Loop bench: operating point with the extracted divider").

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

In the CI run of 29c2606 the benches drive the amplitudes and vb of spice/presets.sp (0.155, 0.153 and 0.151 V a side, vb 0.980, 1.102 and 0.888 V under vdda), and read 1.64 deg worst over the 20 samples at tt, 0.035, 0.028 and 0.026 deg without mismatch, 1.65 deg for the divider alone, duty-cycle errors up to 1.9 and 2.4 % and single edges up to 5.6 deg from their place. The row iq_phase runs its samples at tt only; the slow and fast samples above come from `--corner slow` and `--corner fast`. The kit's HBT mismatch scales each instance's emitter area by one random factor, and the buffers' input pairs are not the main term: Nx = 2, Nx = 4 or two one-emitter devices a side left the worst sample where it was (failure note "iqdiv layout: systematic I/Q error of the first draw").

## Drift

The drift bench runs the same held start free for 15 ns with the reference held low and prints the tank's drift after the first 2 ns. It first left the loop bench because it took the loop past 30 CPU-min at slow and fast (failure note "Loop: the drift run takes the slow and fast corners past 30 CPU-min"), and has since left CI, since its one row is a stretch row. `make -j3 drift` runs it at every corner, and its results are recorded in [Free-running drift of the loop bench's start](drift.md).

## Plots

[plots/tuning_curves.png](plots/tuning_curves.png) shows the 16 bands at tt from nine vtune points a code (`make -j4 tuning-curves` on 8a6adaf, schematic, tabled in [Tuning curves at tt](tuning_curves.md)), and [plots/lock_transient.png](plots/lock_transient.png) the edge error of the loop run at tt, with the 6 ps step after the fifteenth edge and the last ten cycles shaded (loop bench in the CI run of 2b86aea, schematic, iqdiv extracted; `make loop` redraws it).
