# Crossings

The specification holds the analog supply at 2.5 V and the logic supply at 1.2 V, each within 5 %, from -40 to 125 °C. The corners of the limits file put the slow process with low supply at 125 °C and the fast process with high supply at -40 °C. The ranges also allow their crossings, where one of these pairs is turned round, and we run four of them as corners of their own in benches/crossings.toml:

| Crossing | corner_id | Process | vdda, vdig (V) | Temperature (°C) | res, cap, hbt |
|---|---|---|---|---|---|
| slowcold | 3 | ss | 2.375, 1.14 | -40 | wcs, wcs, wcs |
| fasthot | 4 | ff | 2.375, 1.14 | 125 | bcs, bcs, bcs |
| slowbcs | 5 | ss | 2.375, 1.14 | 125 | bcs, bcs, wcs |
| fastwcs | 6 | ff | 2.625, 1.26 | -40 | wcs, wcs, bcs |

slowbcs and fastwcs are the slow and fast corners with the passives turned against the transistors, and hbt stays with the transistors.

Every preset of a crossing is its own column of spice/presets.sp. The band and trim codes are those that the sequencer holds in the model bench's own logic run at the crossing, and vtune and C1 are where that run locks. The model bench was run with the presets of an earlier logic run until the held codes stopped moving, which took two runs at fasthot, slowbcs and fastwcs and three at slowcold, whose first stopped at its operating point. The benches of iqdiv, the output path and the sampler drive the crossing's base amplitude at the held codes (the model bench's base_amp_v) and vb's drop (the bias block bench's vb_drop_v).

## Runs

`make -j8 crossings` runs the vco, hold and model benches through `signoff sim benches/crossings.toml` and every block bench through benches/blocks/run.sh at each crossing, and `make -j7 trim-sweep` runs the trim sweep at band 8, the searched band and band 0 at tt, slow, fast and each crossing ([Amplitude trim sweep](trim_sweep.md)). The figures below come from these runs, all on the schematic with iqdiv extracted where the bench holds it:

| Bench | Commit | CPU a crossing |
|---|---|---|
| model | a080347 | 244 to 283 CPU-s of simulation |
| vco | 059b166 | 343 to 428 s of ngspice time |
| hold | 4d466e9 | not recorded |
| trim sweep | 059b166 | 352 to 434 CPU-s |
| block benches, bias supply sweep | 059b166, divchain at slowcold on f8dabd2 | 844 to 1,026 CPU-s for the 20 benches, on a loaded machine |

The presets of the runs on a080347 differ from those of 059b166 in the drive amplitudes alone, which the model bench does not read.

## Misses

Each miss stands in signoff/pending under the key named here, and none is mended yet.

| Key | Crossing or corner | Miss |
|---|---|---|
| corner_fast_crest | fast | the start state (band 0, trim code 15) reads 0.418 V of crest Vbc against 0.4 V |
| crossing_fasthot_crest | fasthot | crest Vbc over 0.4 V at codes 9 to 15 at band 0 (0.596 V at code 15), 13 to 15 at band 8 and 14 and 15 at the lock band |
| crossing_slowbcs_crest | slowbcs | crest Vbc over 0.4 V at codes 14 and 15 at band 0 (0.443 V at code 15) |
| crossing_slowcold_bias_headroom | slowcold | bias's MP2 in triode from 2.3 to 2.45 V, -113 mV of Vds - Vdsat at 2.3 V |
| crossing_slowbcs_bias_headroom | slowbcs | bias's MP2 in triode from 2.3 to 2.45 V, -135 mV at 2.3 V |
| crossing_fasthot_bias_headroom | fasthot | bias's vb follower MF in triode from 2.4 to 2.7 V, -28 mV at 2.7 V |
| crossing_slowcold_dzpump | slowcold | dzpump has two DC states with UP on at vtune 0.5 V, 0.38 uA and 175 uA, and its block bench reads 0.38 uA of UP current there and 385 nA of idle current |

The crest misses lie in states that the logic reaches: BIAS applies code 15 at band 0 after every reset, restart, enable and lost reference, and TRIM passes through the high codes at band 8. At the crossings the trim sweep is the only bench that reaches those codes, since the vco bench runs the held code and one either side, where the crest stays within 1.46 V and 0.30 V.

The bias misses at slowcold and slowbcs lie inside the supply range up to 2.45 V. At tt MP2 is in triode at 2.3 V alone (-18 mV), below the range, and at slow it is in triode up to 2.35 V (-44 mV at 2.3 V, +37 mV at 2.4 V, bias supply sweep at slow on 059b166). The oscillator's tail current, which the PTAT core sets, moves by under 0.6 % over the sweep at every crossing, while vb's drop moves by 0.22 V at slowcold against 0.10 V at tt.

## Rows and plan figures that hold

At all four crossings the bank rows, the bandwidth and phase margin, the cold start and the hold rows are met, and the start-up margin at band and trim code 15 is at least 2.50. The model bench's held codes equal the presets at every crossing, and the logic run's lock vtune lies within 8 mV of the vtune preset. The trim sweep's band search at vdda/2 leaves the held band at fasthot, slowbcs and fastwcs, and band 3 at slowcold, where the logic run holds band 4, within the one count that BAND can leave. The thinnest figures are these:

- Bandwidth at slowbcs, 5.95 MHz against 5.6 MHz, and at fasthot 6.35 MHz. The slow process with fast passives gives the smallest Kss of the crossings (2.80 uA/rad) on the shortest R1 (3.67 kohm), and the block benches put Kss R1 there at 0.71 of tt, under the plan's window of 0.73 to 1.2 for Kss R1 Kvco. The loop model with the measured factors keeps the row, so the window is the plan's estimate and not a limit.
- The start-up margin at slowbcs, 2.50.
- fastwcs's bias start in the model bench (every bias output within 5 % of its end value), 388 ns within the 512 ns of BIAS, against 131 to 182 ns at the other crossings.
- The hold bench's vtune drift at fasthot, 0.57 mV of 1 mV, and its enable step, 1.43 mV of 2 mV.

## Each crossing

The bandwidth, phase margin and cold start come from the loop model and the logic bench fitted to the model bench's block runs, and every other figure from the schematic with iqdiv extracted where the bench holds it. Bench model is `signoff sim benches/crossings.toml model` on a080347, vco the same on 059b166, hold on 4d466e9, trim sweep `make trim-sweep-CORNER` on 059b166 and bias supply sweep `sh benches/blocks/run.sh bias_supply CORNER` on 059b166. The limits are those of the specification's rows, or of the plan where no row covers the figure (crest 1.6 V Vce and 0.4 V Vbc, start-up margin at least 2, pump pole at least 35 MHz, a bias start within the 512 ns of BIAS, Vds - Vdsat above 0 over 2.3 to 2.7 V).

### slowcold

| Figure | slowcold | Limit | Bench |
| --- | --- | --- | --- |
| Band and trim code held (logic run) | 4, 9 | | model |
| vtune preset, logic run's lock vtune (V) | 1.3645, 1.3724 | 0.5 to 2.0 | model |
| Base amplitude a side at the held codes (V) | 0.1525 | | model |
| Bank low end, high end (GHz) | 14.036, 16.896 | at most 15.6, at least 16.4 | vco |
| Band overlap (MHz) | 170.5 | at least 0 | vco |
| Coil Q | 12.75 | | vco |
| Start-up margin at band and trim code 15 | 3.62 | at least 2 | vco |
| Crest Vce, Vbc at the held code and one either side (V) | 1.451, 0.115 | 1.6, 0.4 | vco |
| Largest crest Vce, Vbc over the 16 trim codes at band 8 (V), and the codes over either limit | 1.478, 0.138, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 3, the searched band (V), and the codes over either limit | 1.491, 0.202, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 0 (V), and the codes over either limit | 1.501, 0.242, none | 1.6, 0.4 | trim sweep |
| Kvco (MHz/V), A_s (V/rad), Kss (uA/rad) | 360.4, 0.1671, 3.213 | | model |
| Bandwidth (MHz), phase margin (deg) | 8.13, 60.1 | 5.6 to 10.4, at least 55 | model |
| Pump pole (MHz) | 50.2 | at least 35 | model |
| Cold start (us) | 13.70 | at most 20 | model |
| Bias start, every output within 5 % (ns), dead zone (ps) | 182, 536 | within BIAS's 512 ns; about 500 | model |
| vtune drift with both pumps idle, enable step (mV) | 0.009, 0.418 | at most 1, at most 2 | hold |
| vb's drop at 2.3 and 2.7 V (V) | 0.728, 0.949 | | bias supply sweep |
| Least Vds - Vdsat over 2.3 to 2.7 V (mV) | MP2 -113 at 2.30 V, MB 21 at 2.30 V, MN2 176 at 2.45 V | above 0 | bias supply sweep |

### fasthot

| Figure | fasthot | Limit | Bench |
| --- | --- | --- | --- |
| Band and trim code held (logic run) | 10, 5 | | model |
| vtune preset, logic run's lock vtune (V) | 1.0453, 1.0462 | 0.5 to 2.0 | model |
| Base amplitude a side at the held codes (V) | 0.1497 | | model |
| Bank low end, high end (GHz) | 15.162, 17.978 | at most 15.6, at least 16.4 | vco |
| Band overlap (MHz) | 303.1 | at least 0 | vco |
| Coil Q | 7.62 | | vco |
| Start-up margin at band and trim code 15 | 3.17 | at least 2 | vco |
| Crest Vce, Vbc at the held code and one either side (V) | 1.262, 0.293 | 1.6, 0.4 | vco |
| Largest crest Vce, Vbc over the 16 trim codes at band 8 (V), and the codes over either limit | 1.281, 0.487, 13, 14, 15 | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 10, the searched band (V), and the codes over either limit | 1.274, 0.461, 14, 15 | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 0 (V), and the codes over either limit | 1.326, 0.596, 9, 10, 11, 12, 13, 14, 15 | 1.6, 0.4 | trim sweep |
| Kvco (MHz/V), A_s (V/rad), Kss (uA/rad) | 405.7, 0.1455, 2.820 | | model |
| Bandwidth (MHz), phase margin (deg) | 6.35, 62.7 | 5.6 to 10.4, at least 55 | model |
| Pump pole (MHz) | 86.2 | at least 35 | model |
| Cold start (us) | 13.70 | at most 20 | model |
| Bias start, every output within 5 % (ns), dead zone (ps) | 131, 283 | within BIAS's 512 ns; about 500 | model |
| vtune drift with both pumps idle, enable step (mV) | 0.569, 1.432 | at most 1, at most 2 | hold |
| vb's drop at 2.3 and 2.7 V (V) | 0.963, 1.014 | | bias supply sweep |
| Least Vds - Vdsat over 2.3 to 2.7 V (mV) | MF -28 at 2.70 V, MN2 85 at 2.30 V, MP2 129 at 2.30 V | above 0 | bias supply sweep |

### slowbcs

| Figure | slowbcs | Limit | Bench |
| --- | --- | --- | --- |
| Band and trim code held (logic run) | 9, 10 | | model |
| vtune preset, logic run's lock vtune (V) | 1.0498, 1.0507 | 0.5 to 2.0 | model |
| Base amplitude a side at the held codes (V) | 0.1556 | | model |
| Bank low end, high end (GHz) | 15.055, 17.665 | at most 15.6, at least 16.4 | vco |
| Band overlap (MHz) | 245.5 | at least 0 | vco |
| Coil Q | 7.62 | | vco |
| Start-up margin at band and trim code 15 | 2.50 | at least 2 | vco |
| Crest Vce, Vbc at the held code and one either side (V) | 1.399, 0.291 | 1.6, 0.4 | vco |
| Largest crest Vce, Vbc over the 16 trim codes at band 8 (V), and the codes over either limit | 1.368, 0.326, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 9, the searched band (V), and the codes over either limit | 1.364, 0.314, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 0 (V), and the codes over either limit | 1.406, 0.443, 14, 15 | 1.6, 0.4 | trim sweep |
| Kvco (MHz/V), A_s (V/rad), Kss (uA/rad) | 390.1, 0.1410, 2.799 | | model |
| Bandwidth (MHz), phase margin (deg) | 5.95, 63.5 | 5.6 to 10.4, at least 55 | model |
| Pump pole (MHz) | 128.6 | at least 35 | model |
| Cold start (us) | 13.70 | at most 20 | model |
| Bias start, every output within 5 % (ns), dead zone (ps) | 146, 404 | within BIAS's 512 ns; about 500 | model |
| vtune drift with both pumps idle, enable step (mV) | 0.35, 0.679 | at most 1, at most 2 | hold |
| vb's drop at 2.3 and 2.7 V (V) | 0.883, 1.075 | | bias supply sweep |
| Least Vds - Vdsat over 2.3 to 2.7 V (mV) | MP2 -135 at 2.30 V, MB 30 at 2.30 V, MN2 49 at 2.45 V | above 0 | bias supply sweep |

### fastwcs

| Figure | fastwcs | Limit | Bench |
| --- | --- | --- | --- |
| Band and trim code held (logic run) | 4, 5 | | model |
| vtune preset, logic run's lock vtune (V) | 1.0288, 1.0290 | 0.5 to 2.0 | model |
| Base amplitude a side at the held codes (V) | 0.1498 | | model |
| Bank low end, high end (GHz) | 14.097, 17.222 | at most 15.6, at least 16.4 | vco |
| Band overlap (MHz) | 231.2 | at least 0 | vco |
| Coil Q | 12.75 | | vco |
| Start-up margin at band and trim code 15 | 4.78 | at least 2 | vco |
| Crest Vce, Vbc at the held code and one either side (V) | 1.425, 0.082 | 1.6, 0.4 | vco |
| Largest crest Vce, Vbc over the 16 trim codes at band 8 (V), and the codes over either limit | 1.485, 0.221, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 4, the searched band (V), and the codes over either limit | 1.493, 0.276, none | 1.6, 0.4 | trim sweep |
| Largest crest Vce, Vbc over the 16 trim codes at band 0 (V), and the codes over either limit | 1.497, 0.283, none | 1.6, 0.4 | trim sweep |
| Kvco (MHz/V), A_s (V/rad), Kss (uA/rad) | 345.7, 0.1919, 3.671 | | model |
| Bandwidth (MHz), phase margin (deg) | 8.49, 62.4 | 5.6 to 10.4, at least 55 | model |
| Pump pole (MHz) | 123.1 | at least 35 | model |
| Cold start (us) | 13.57 | at most 20 | model |
| Bias start, every output within 5 % (ns), dead zone (ps) | 388, 519 | within BIAS's 512 ns; about 500 | model |
| vtune drift with both pumps idle, enable step (mV) | 0.35, 0.83 | at most 1, at most 2 | hold |
| vb's drop at 2.3 and 2.7 V (V) | 0.844, 0.892 | | bias supply sweep |
| Least Vds - Vdsat over 2.3 to 2.7 V (mV) | MP2 134 at 2.30 V, MF 143 at 2.70 V, MN2 215 at 2.30 V | above 0 | bias supply sweep |

## Block benches

Every block bench ran at tt and at each crossing through benches/blocks/run.sh on 059b166, two at a time beside other simulations. The drive of sspd, detector, iqdiv, divchain and refbuf is the crossing's preset amplitude and vb. The figures of the loop gain and of the blocks that the plan sets are below, and the bench logs hold the rest.

| Figure | tt | slowcold | fasthot | slowbcs | fastwcs | Plan |
|---|---|---|---|---|---|---|
| bias ib_vco (uA), vb's drop (V) | 99.8, 0.949 | 70.8, 0.810 | 145.7, 0.979 | 145.7, 0.939 | 70.6, 0.886 | PTAT tail |
| bias start of ib_vco (ns) | 72 | 100 | 46 | 63 | 76 | within 512 |
| refbuf rise, fall (ps), duty (%) | 28.1, 27.5, 50.22 | 32.2, 32.9, 50.20 | 28.5, 29.7, 50.09 | 38.0, 38.1, 50.23 | 21.1, 21.2, 50.10 | under 40, 50 +- 1.5 |
| sspd A_s falling (V/rad), window (ps) | 0.186, 1016 | 0.182, 1028 | 0.162, 1009 | 0.154, 1013 | 0.212, 1016 | window 1 ns +- 3 % |
| gmpump gm at 1.25 V (uS), carry a cycle | 32.7, 0.00 | 30.5, 0.00 | 33.2, 0.24 | 32.0, 0.25 | 31.9, 0.00 | carry at most 0.64 |
| detector Kss falling (uA/rad) | 3.62 | 3.38 | 2.95 | 2.80 | 3.94 | |
| Kss R1 over tt (detector and lpf) | 1.00 | 1.02 | 0.75 | 0.71 | 1.19 | |
| dzpump dead zone UP, DN (ps) | 567, 511 | 680, 628 | 462, 399 | 586, 540 | 535, 473 | about 500 |
| dzpump UP current at 0.5, 1.25, 2.0 V (uA) | 190, 186, 175 | 0.4, 171, 156 | 193, 189, 167 | 176, 172, 152 | 195, 192, 184 | |
| fll dead zone, reference leads, fb leads (ps) | 524, 496 | 655, 638 | 453, 376 | 567, 529 | 496, 472 | about 500 |
| peakdet trip, base amplitude a side (V) | 0.1546 | 0.1548 | 0.1521 | 0.1553 | 0.1532 | |
| iqdiv Q - I (deg), I swing (V) | 90.004, 0.324 | 90.002, 0.322 | 90.005, 0.314 | 90.002, 0.281 | 90.004, 0.356 | 90 +- 4 |
| cmlbuf duty (%), pin swing (V) | 50.34, 0.411 | 50.43, 0.424 | 50.30, 0.386 | 50.34, 0.383 | 50.35, 0.436 | |
| divchain 1 GHz duty (%) | 50.32 | 51.02 | 50.34 | 50.42 | 50.32 | |
| tspc2 duty (%) | 48.50 | 47.99 | 48.57 | 47.70 | 48.92 | |

- divchain stopped at slowcold on 059b166, with the operating point failed at iqdiv's clock pair. The bench now gives the dynamic nodes of cml2cmos and tspc2 a DC path as the loop bench does, and runs there (failure note "Block bench divchain: operating point at the slow-and-cold crossing"). Its slowcold column is from that run on f8dabd2, and every other block bench ran without an error at every crossing.
- dzpump's UP current at vtune 0.5 V at slowcold depends on which of two DC states ngspice finds. A separate operating point with UP high reads 0.38 uA, and a DC sweep that starts at 0.5 V after gmin stepping reads 175 uA. The pump would fail to lift vtune from the bottom of the window if the circuit took the first state, so the case stands as crossing_slowcold_dzpump until a transient of the FLL from 0.5 V settles it. The idle and off currents at 0.5 V (385 nA and -684 nA) come from the same run, and a copy of the deck that found the other state reads 0.7 nA idle.
- The dead zone at slowcold is 630 to 680 ps against the plan's 500 ps, and fasthot's fb-leading side is 376 ps. The model bench measures its own dead zone (536 ps at slowcold) and the logic run locks there in 13.7 us, so the wider zone costs no row.
- A_s and gm R1 leave the budget's shares of +-8 % and +-5 % at fasthot, slowbcs and fastwcs (A_s 0.87, 0.83 and 1.14 of tt, gm R1 0.93, 0.90 and 1.06). R1 follows the res corner by -8 % and +9 % while gm moves less, so the product follows R1. The bandwidth and margin rows that these factors feed are met.
- The idle currents of gmpump into vtune stay within 44 to 151 nA with its window closed, under the 0.3 uA that the hold bench's 1 mV over 100 ns allows.
