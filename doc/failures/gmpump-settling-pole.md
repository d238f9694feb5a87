# gmpump: charge settles over several cycles

The model bench holds the reference at two phases an eighth of a tank period either side of the held zero and reads the pump charge of five cycles at each, with sspd and gmpump driven at the base amplitude of the corner. The held difference is settled from the first cycle, but the charge of the pump is not. At tt the difference of the two runs was 1.67, 4.28, 5.73, 6.62 and 7.16 fC over the five cycles, which settles by a ratio of 0.62 a cycle towards 8.05 fC. In the loop this is a pole near 38 MHz, which the plan did not have.

| Corner | Settling a cycle | Pole (MHz) | Margin with the pole (deg) | Margin without it (deg) |
| --- | --- | --- | --- | --- |
| tt | 0.62 | 38.2 | 54.3 | 61.0 |
| slow | 0.66 | 32.7 | 51.8 | 55.5 |
| fast | 0.57 | 44.4 | 53.5 | 60.6 |

The figures are from the model bench at commit 06f9b9b (signoff sim, schematic). With the pole the margin misses 55 degrees at every corner. At tt no change of the loop gain lifts it above 54.4 degrees, because the crossover then moves either towards the pump pole or towards the filter zero, so the amplitude trim can't recover it.

The settling lies inside gmpump, after the held nodes. The output mirrors (32 um by 2 um nMOS and 64 um by 2 um pMOS) carry a few microamperes of signal and are the likely cause, but they have not been probed. No fix has been tried.
