# Tuning curves at tt

The bank of vco_core sets the band in 16 codes 130 to 200 MHz apart, and the split MOS varactor tunes each band over the vtune window of 0.5 to 2.0 V. The vco bench measures each code at the window ends only, with two inner points at the lock code, so it gives the coverage and the overlap but not the shape of Kvco. The tuning sweep runs nine evenly spaced vtune points at every code, at tt and at the trim code that the sequencer holds there (9).

All figures below come from the schematic (transistors with junction areas and estimated wire loads, the coil as its pi model). Nothing here comes from an extracted layout.

## Sweep

`make -j4 tuning-curves` runs the vco bench deck with `-D tuning_sweep` in four ngspice runs of four codes each (`-D first_code` and `-D last_code`), one thread a run, each in its own folder under build/tuning_curves. The deck skips the start-up margin and the bank runs and steps vtune by 0.1875 V from 0.5 to 2.0 V at each code. Each point is a transient from a kick of about 1 mV, stopped and measured as in the bench. `python -m filament.vco --tuning` reads the four logs, fails on a missing, doubled or garbled point, prints the tables below and draws doc/plots/tuning_curves.png.

The run recorded here used the deck of its commit, at 1.25 ps with div1, divq and div2 behind iqdiv. The deck now runs at 2 ps without those dividers (failure note "vco and model benches over their CPU shares"), so a new run reads within a few MHz of these tables but not the same.

The run recorded here is `make -j4 tuning-curves` on commit 8a6adaf, at tt, on a machine shared with other simulations. The four runs took 397, 431, 426 and 463 CPU-s (28.6 CPU-min in all) and 8 min 14 s of wall time side by side. The plot is that run's output. The tables were printed from the same logs by the post of commit afa540f, which added the search ranges after the run.

All 144 points settled, in 1.3 to 1.8 ns. The frequency between the last two windows moved by at most 2.5 MHz.

The vco bench without the define was run once on afa540f (`signoff sim signoff/txpll.toml vco --corner tt`), to check that the define leaves it as it was. It gave the bank low end, high end and overlap of the datasheet (14.5785 GHz, 17.4718 GHz and 244.426 MHz), and its lock code 6 at 0.940 V agrees with the sweep.

## Frequency

Tank frequency in GHz, with trap's error at the 1.25 ps step taken out:

| Code | 0.5 V | 0.6875 V | 0.875 V | 1.0625 V | 1.25 V | 1.4375 V | 1.625 V | 1.8125 V | 2.0 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 16.906 | 16.970 | 17.059 | 17.141 | 17.231 | 17.322 | 17.406 | 17.461 | 17.472 |
| 1 | 16.717 | 16.779 | 16.866 | 16.945 | 17.031 | 17.120 | 17.201 | 17.255 | 17.264 |
| 2 | 16.531 | 16.592 | 16.676 | 16.752 | 16.835 | 16.921 | 17.000 | 17.052 | 17.060 |
| 3 | 16.354 | 16.413 | 16.494 | 16.569 | 16.649 | 16.733 | 16.809 | 16.859 | 16.867 |
| 4 | 16.178 | 16.235 | 16.313 | 16.386 | 16.463 | 16.545 | 16.618 | 16.667 | 16.674 |
| 5 | 16.012 | 16.068 | 16.144 | 16.214 | 16.289 | 16.368 | 16.439 | 16.487 | 16.493 |
| 6 | 15.848 | 15.903 | 15.976 | 16.045 | 16.117 | 16.194 | 16.263 | 16.309 | 16.316 |
| 7 | 15.692 | 15.746 | 15.816 | 15.883 | 15.954 | 16.029 | 16.096 | 16.141 | 16.147 |
| 8 | 15.534 | 15.586 | 15.655 | 15.720 | 15.788 | 15.861 | 15.926 | 15.970 | 15.975 |
| 9 | 15.387 | 15.438 | 15.505 | 15.568 | 15.634 | 15.705 | 15.769 | 15.811 | 15.816 |
| 10 | 15.242 | 15.291 | 15.357 | 15.419 | 15.482 | 15.552 | 15.614 | 15.655 | 15.660 |
| 11 | 15.103 | 15.152 | 15.215 | 15.276 | 15.338 | 15.405 | 15.466 | 15.506 | 15.510 |
| 12 | 14.964 | 15.011 | 15.073 | 15.133 | 15.192 | 15.259 | 15.318 | 15.356 | 15.361 |
| 13 | 14.833 | 14.879 | 14.939 | 14.998 | 15.055 | 15.121 | 15.178 | 15.215 | 15.220 |
| 14 | 14.703 | 14.749 | 14.807 | 14.864 | 14.920 | 14.984 | 15.040 | 15.076 | 15.080 |
| 15 | 14.578 | 14.623 | 14.680 | 14.736 | 14.791 | 14.853 | 14.908 | 14.943 | 14.947 |

Codes 5 to 8 reach into the band of 15.6 to 16.4 GHz, and codes 6 and 7 cross 16 GHz inside the window.

## Kvco

Kvco in MHz/V at each point, from central differences between the neighbouring points, and from the last or first segment at the window ends:

| Code | 0.5 V | 0.6875 V | 0.875 V | 1.0625 V | 1.25 V | 1.4375 V | 1.625 V | 1.8125 V | 2.0 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 343 | 410 | 456 | 457 | 483 | 468 | 370 | 175 | 57 |
| 1 | 333 | 397 | 442 | 441 | 467 | 453 | 359 | 167 | 49 |
| 2 | 325 | 385 | 427 | 426 | 451 | 439 | 348 | 161 | 45 |
| 3 | 315 | 373 | 415 | 414 | 437 | 425 | 336 | 155 | 42 |
| 4 | 305 | 360 | 401 | 399 | 424 | 415 | 327 | 149 | 37 |
| 5 | 299 | 351 | 389 | 387 | 410 | 401 | 317 | 145 | 36 |
| 6 | 292 | 343 | 379 | 376 | 398 | 390 | 307 | 139 | 34 |
| 7 | 284 | 330 | 367 | 366 | 388 | 380 | 299 | 135 | 31 |
| 8 | 279 | 323 | 357 | 354 | 375 | 369 | 290 | 130 | 29 |
| 9 | 271 | 315 | 348 | 344 | 365 | 360 | 281 | 125 | 29 |
| 10 | 264 | 306 | 339 | 335 | 356 | 352 | 275 | 122 | 26 |
| 11 | 261 | 299 | 331 | 327 | 345 | 343 | 268 | 118 | 26 |
| 12 | 253 | 291 | 324 | 318 | 336 | 335 | 260 | 114 | 24 |
| 13 | 249 | 284 | 315 | 310 | 328 | 328 | 252 | 112 | 26 |
| 14 | 243 | 277 | 308 | 302 | 320 | 321 | 246 | 106 | 20 |
| 15 | 240 | 272 | 300 | 295 | 313 | 313 | 240 | 104 | 21 |

- Between 0.875 and 1.44 V Kvco varies by about 6 % at every code. The slope of single segments ripples by about 10 % peak to peak there, which the central differences smooth.
- Below 0.875 V Kvco falls off, and at 0.5 V it is 0.71 to 0.77 of its value at 1.25 V.
- Above 1.6 V the curves flatten. Kvco falls to about a third at 1.81 V and to 20 to 57 MHz/V on the last segment, so the top 0.19 V of the window adds only 4 to 11 MHz.
- At a given vtune Kvco falls from code 0 to code 15 by 1.54 (483 to 313 MHz/V at 1.25 V), close to the cube of the frequency ratio (1.58), as a fixed varactor swing on a larger bank gives.

## Range that the band search leaves

BAND holds vtune at vdda/2 (1.25 V) and keeps a bank bit while the count of its long window reaches the target of 128. One count is worth 125 MHz, so the search can leave a code that reads up to one count under 16 GHz at 1.25 V, as long as the next code reads under 16 GHz. The loop then moves vtune to the 16 GHz point. For each code, that point lies between the vtune at which the code reads what the next code reads at 1.25 V, and the vtune at which it reads one count more than its own reading at 1.25 V. The table gives that range, the extremes of the segment slopes over it, and their spread (half the difference over the mean):

| Code | Frequency at 1.25 V (GHz) | Lock range (V) | Kvco (MHz/V) | Spread about the middle (%) |
| --- | --- | --- | --- | --- |
| 0 | 17.231 | 0.82 to 1.51 | 437 to 489 | 5.7 |
| 1 | 17.031 | 0.81 to 1.52 | 423 to 474 | 5.6 |
| 2 | 16.835 | 0.82 to 1.53 | 408 to 459 | 5.9 |
| 3 | 16.649 | 0.80 to 1.54 | 400 to 446 | 5.5 |
| 4 | 16.463 | 0.82 to 1.55 | 386 to 436 | 6.2 |
| 5 | 16.289 | 0.81 to 1.56 | 375 to 421 | 5.8 |
| 6 | 16.117 | 0.82 to 1.57 | 366 to 410 | 5.7 |
| 7 | 15.954 | 0.80 to 1.58 | 358 to 401 | 5.6 |
| 8 | 15.788 | 0.82 to 1.59 | 347 to 389 | 5.7 |
| 9 | 15.634 | 0.81 to 1.60 | 338 to 379 | 5.8 |
| 10 | 15.482 | 0.82 to 1.60 | 330 to 372 | 5.9 |
| 11 | 15.338 | 0.81 to 1.61 | 324 to 361 | 5.4 |
| 12 | 15.192 | 0.82 to 1.62 | 315 to 355 | 5.9 |
| 13 | 15.055 | 0.82 to 1.63 | 197 to 349 | 27.8 |
| 14 | 14.920 | 0.82 to 1.65 | 192 to 340 | 27.8 |
| 15 | 14.791 | 0.50 (window end) to 1.67 | 187 to 332 | 27.9 |

- At tt the search can leave code 6 or code 7. Code 7 reads 15.954 GHz at 1.25 V, 0.37 counts under the target, so which of the two it leaves depends on the phase of the count. Code 6 locks at 0.940 V with Kvco 366 MHz/V, and code 7 at 1.366 V with 401 MHz/V, 9 % apart.
- Over the lock range of codes 0 to 12, Kvco stays within 5.4 to 6.2 % of the middle of its own range, inside the ±12 % that the architecture allots to Kvco over that range (Transmit clock PLL architecture, Loop). Over codes 6 and 7 at tt it is 358 to 410 MHz/V, which is -10.5 to +2.5 % of the nominal 2π · 400 MHz/V.
- The ranges of codes 13 to 15 reach past 1.625 V into the flat top segment, so their spread is 28 %. At tt these codes read below 15.1 GHz at 1.25 V and the search never leaves them. The nine points resolve Kvco to segments of 0.19 V, so a range that reaches a few millivolts into the top segment takes that segment's whole slope.

## Not run

- The sweep ran at tt only. The slow and fast curves, where the presets are codes 3 and 12, were not run, so the spread of Kvco over the corners at the lock code is not measured here.
- The loop bench presets band 7 at tt, so a lock at code 6, the other code that the search can leave there, has no loop run.
