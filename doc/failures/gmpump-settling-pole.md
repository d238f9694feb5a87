# gmpump: charge settles over several cycles

The model bench holds the reference at two phases an eighth of a tank period either side of the held zero and reads the pump charge of five cycles at each, with sspd and gmpump driven at the base amplitude of the corner. The held difference is settled from the first cycle, but the charge of the pump is not. At tt the difference of the two runs was 1.67, 4.28, 5.73, 6.62 and 7.16 fC over the five cycles, which settles by a ratio of 0.62 a cycle towards 8.05 fC. In the loop this is a pole near 38 MHz, which the plan did not have.

| Corner | Settling a cycle | Pole (MHz) | Margin with the pole (deg) | Margin without it (deg) |
| --- | --- | --- | --- | --- |
| tt | 0.62 | 38.2 | 54.3 | 61.0 |
| slow | 0.66 | 32.7 | 51.8 | 55.5 |
| fast | 0.57 | 44.4 | 53.5 | 60.6 |

The figures are from the model bench at commit 06f9b9b (signoff sim, schematic). With the pole the margin misses 55 degrees at every corner. At tt no change of the loop gain lifts it above 54.4 degrees, because the crossover then moves either towards the pump pole or towards the filter zero, so the amplitude trim can't recover it.

## Cause

We probed the pump inside the model bench's own detector deck, run by hand at tt on 59d9ff6 (schematic) with the two phases, base amplitude and vtune of that corner's model run, and compared each internal node of the two runs 0.5 ns after each reference edge. The gate node of the pMOS source mirror (pm) was the slow one. Its difference grew by 3.2, 2.4, 1.7 and 1.0 mV over cycles 2 to 5, a ratio near 0.65, while dp and dn had settled to within 0.3 mV by the third cycle. A ratio of 0.64 over a 2 ns cycle is a time constant of 4.4 ns. The operating point at tt gives pm two 64 um by 2 um gates of 0.39 pF each on the 167 uS of its diode, which is 4.7 ns.

## Fix

The four nMOS mirror devices are now 16 um by 1 um and the two pMOS 32 um by 1 um, with W/L unchanged, so Vgs, gm, the cascode bias and the current are as before while the gate area drops to a quarter (ae261c7). The steady charge of the two pump runs then fell from 8.33 to 8.02 fC at tt and Kss to 2.74 uA/rad (model bench at tt on ae261c7, carry 0.165), although gm at DC was unchanged at 24.2 uS in the block bench. The degeneration halves were therefore shortened from 67 to 63 um (34.2 to 32.1 kOhm at tt). That brings Kss back to 2.84 uA/rad (991ae9c). The halves are still 0.5 um rppd like R1 of the filter.

Model bench, signoff sim, schematic. Before: tt on 59d9ff6, slow on 76bb0f8 and fast on b8fdd20 (the last two from the Loop model section of the README, with the same gmpump, sspd and core). After: tt on 991ae9c, slow and fast on f4023da, which has the same circuits.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| Carry a cycle | 0.637 | 0.147 | 0.72 | 0.090 | 0.58 | 0.404 |
| Pump pole (MHz) | 35.9 | 153 | 26.1 | 191 | 43.8 | 72.1 |
| Kss (uA/rad) | 2.85 | 2.84 | 1.48 | 1.46 | 4.10 | 4.15 |
| Bandwidth (MHz) | 8.00 | 7.20 | 3.77 | 3.40 | 9.80 | 9.47 |
| Phase margin (deg) | 58.7 | 64.3 | 59.7 | 64.1 | 58.4 | 61.1 |

The bandwidth falls with the pole, because the pole's peaking had lifted the -3 dB point. At slow it was already short of the 5.6 MHz row and is now further short.

At fast the carry that is left is not the pump's. The held difference of the two runs, read 0.9 ns after each edge as the model bench reads it, grows by 7.0, 3.7 and 1.9 mV over cycles 3 to 5 (ratio 0.52), and the pump's charge follows it. The held difference creeps by the same amount with the old pump (250.8 to 270.6 mV over five cycles at tt), so the creep lies ahead of the mirrors. It follows the 20 kOhm resistors that set sspd's sampling level behind its coupling capacitors. With those halved, in a copy of the deck run by hand at fast, the held difference grew by 4.7, 1.2 and 0.3 mV over cycles 3 to 5, and the charge settled within three cycles. The bench reads the whole charge as settling by the ratio of its last three cycles, so a tail of a few percent counts as a full pole. In that copy the last two steps of the charge had opposite signs, which the bench's fit rejects as not geometric.

The gmpump block bench now also steps the held difference by 0.1 V between two windows and reads the charge of the next five cycles (the bench of 35e3b2f by hand, schematic, 100 uA of ideal bias):

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| carry_ratio | 0.630 | 0 | 0.698 | 0.175 | 0.578 | 0 |
| Charge of the first cycle, of the fifth (fC) | 0.37, 2.87 | 1.41, 3.43 | 0.22, 2.26 | 0.91, 2.92 | 0.50, 3.37 | 1.84, 3.87 |
| gm at vtune 1.25 V (uS) | 24.2 | 25.5 | 20.7 | 21.6 | 27.7 | 29.2 |
| Idle current at vtune 0.5 and 1.25 V (nA) | 128, 41 | 213, 69 | 137, 37 | 209, 57 | 148, 56 | 250, 97 |
| Supply current, bias included (mA) | 0.251 | 0.251 | 0.246 | 0.246 | 0.257 | 0.257 |

"Before" is the gmpump of 59d9ff6 and "after" that of 991ae9c. A ratio of 0 means that the last step is under 0.1 % of the charge. The first window after the step still carries well under the steady charge, also with the fast mirrors, and part of the shortfall flows while the window is still shut, when the pair's source nodes follow the step. Summed over the five cycles, the shortfall against the fifth cycle is that of a delay of 1.34, 1.76 and 1.12 ns at tt, slow and fast. The model's pump pole stands for 1.04, 0.83 and 2.21 ns (1/(2 pi f)), so at the crossover the model is short by at most 0.8 degrees (slow) and is pessimistic at fast.

The hold testbench (signoff sim on f4023da, schematic) gives vtune_drift_mv of 0.116, 0.059 and 0.175 and enable_step_mv of 0.832, 0.752 and 0.926 at tt, slow and fast. The shorter mirrors raise the idle current, but the drift stays well under 1 mV.

The loop bench locks at every corner with the new pump (signoff sim, schematic, tt and fast on 0524eb3, slow on 5ec87f5, each with the circuits of 991ae9c). Before is the loop bench on 76bb0f8.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| Lock drift over the last ten cycles (ps) | 0.248 | 0.162 | 0.454 | 0.445 | 0.715 | 0.593 |
| step_error_pct | 17.2 | 13.9 | 17.5 | 14.6 | 22.0 | 20.08 |

The agreement at fast still misses 20 % by a small amount. Recomputed from the same run's step.csv with the model's pump pole moved from 72 to 142 MHz, which is the step delay of the block bench at fast, it is 19.58 %, and 19.38 % with no pump pole, so the pump pole is not the main part of the difference at fast.
