# pfd: reference edges lost in the reset

The fll testbench drives pfd and dzpump into the loop filter from two 500 MHz sources and reads the charge per reference cycle at offsets from -1.8 to +1.8 ns (positive with ref ahead of fb). Each offset is read over four cycles after four of settling. With the pfd of two sg13g2_dfrbp_1, a NAND and two inverters in the reset, the charge turned the wrong way at 1.05 ns at tt and at 1.35 ns at fast. At slow it changed from cycle to cycle from 0.75 ns of offset, with single cycles of up to 141 fC against the offset. With fb 5 % off frequency, which is what the frequency loop actually sees, the mean charge at slow was only +1.6 and -1.1 fC a cycle.

## Cause

After the lagging edge, the kit flip-flop needs its clock to Q delay, the NAND and the two inverters, its reset to Q delay, the same gates again, and then its recovery time before it takes the next edge. An edge of the leading input that arrives inside that blind time is lost, and the pfd then settles with the other input ahead by the rest of the period. The first offset lost puts the blind time between 0.95 and 1.1 ns at tt, between 0.65 and 0.8 ns at fast and between 1.25 and 1.4 ns at slow. Each of these is longer than the dead zone of dzpump, so the new offset lies beyond the dead zone and pumps with the wrong sign.

The design rule that follows is that the blind time must stay below the dead zone at every corner. A lost edge then leaves an offset inside the dead zone, which gives no charge instead of a wrong one.

## Fix

The kit flip-flops were replaced by two dynamic stages of 8 lv devices each:

- An arm node is charged through two series pMOS while the input and reset are low, and cleared by reset.
- The inner node (up_n, dn_n) is precharged while the arm is low and pulled low by the input edge through the armed nMOS foot.
- An output inverter (4u/2u) drives dzpump.

Reset is a NOR of up_n and dn_n with nothing after it. The stage whose input is still high at the end of the reset keeps its arm low until that input falls, so its reset completes statically and the pulse needs no stretching. A first version with an inverter pair after the NOR ended the reset 442 ps after the fb edge at slow (282 ps without it) and lost the edge at 1.5 ns of lead, so the pair was removed.

A probe deck, a copy of the fll testbench run by hand on the schematic of commit 88bf5fb, gave these figures at 1.2 ns of lead unless the row says otherwise:

| Figure | slow | fast |
|---|---|---|
| reset pulse | 173 ps | 90 ps |
| reset end after the fb edge | 282 ps | 154 ps |
| ramp of dzpump when UP falls | 0.24 V | 0.31 V |
| UP and DN peak at zero offset | 1.13 and 1.11 V | 1.26 and 1.25 V |

The pfd testbench at tt, run by hand on the schematics of commits 4da60ce and 2845680, gives:

| Figure | kit flip-flops | dynamic stages |
|---|---|---|
| UP and DN width at zero offset | 428 ps | 155 ps |
| UP minus DN width at 300 ps of lead | 301 ps | 303 ps |
| DN minus UP width at 300 ps of lag | 301 ps | 301 ps |
| vdig current at 500 MHz | 99 uA | 78 uA |

With ref running and fb held low for 52 ns in the same deck at slow, UP stayed above 1.136 V and up_n below 24 mV. Each dynamic node is driven during one half of every cycle of its input, so its leakage at 125 C does not matter while the input runs.

## Figures

These come from the fll testbench of commit ca32ceb (benches/blocks/fll.sp through benches/blocks/run.sh), run by hand on the schematics at each corner. Before is the pfd of commit 4da60ce and after is the pfd of commit 88bf5fb. The charge per cycle in fC is the mean of four cycles:

| Offset (ns) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| -1.80 | -2.9 | -1.9 | -2.8 | -1.3 | -2.7 | -4.7 |
| -1.65 | -2.9 | -288.1 | -2.9 | -1.5 | -2.8 | -304.4 |
| -1.50 | 1.3 | -244.1 | -0.7 | -220.6 | 6.4 | -274.6 |
| -1.35 | 48.1 | -212.1 | -73.9 | -179.7 | 76.7 | -248.4 |
| -1.20 | 99.7 | -184.3 | -58.0 | -148.4 | -231.5 | -221.5 |
| -1.05 | 135.4 | -156.1 | -41.2 | -120.4 | -204.5 | -193.2 |
| -0.90 | -139.5 | -127.2 | -19.1 | -92.1 | -174.1 | -166.3 |
| -0.75 | -103.4 | -97.6 | 4.3 | -69.6 | -136.9 | -133.2 |
| -0.60 | -51.7 | -50.2 | -19.9 | -30.6 | -81.9 | -81.7 |
| -0.45 | -8.6 | -6.5 | -7.3 | -5.9 | -12.5 | -10.8 |
| -0.30 | -2.2 | -1.4 | -2.3 | -1.0 | -2.2 | -1.9 |
| -0.15 | -2.0 | -1.2 | -1.9 | -0.7 | -2.0 | -1.7 |
| +0.00 | -1.9 | -1.1 | -1.8 | -0.6 | -1.9 | -1.6 |
| +0.15 | 2.7 | 2.5 | 2.8 | 2.6 | 2.6 | 2.4 |
| +0.30 | 2.8 | 2.6 | 2.9 | 2.7 | 2.7 | 2.6 |
| +0.45 | 4.1 | 3.9 | 4.0 | 3.6 | 4.6 | 4.5 |
| +0.60 | 30.4 | 36.7 | 9.4 | 23.5 | 53.0 | 59.0 |
| +0.75 | 89.3 | 87.7 | -15.0 | 63.0 | 121.1 | 121.4 |
| +0.90 | 128.0 | 121.4 | 8.0 | 90.2 | 161.7 | 158.4 |
| +1.05 | -144.5 | 153.2 | 28.4 | 119.4 | 193.8 | 189.0 |
| +1.20 | -110.9 | 181.4 | 47.7 | 147.0 | 221.5 | 217.8 |
| +1.35 | -66.3 | 209.0 | 66.9 | 177.5 | -99.2 | 244.9 |
| +1.50 | -8.6 | 239.9 | -2.8 | 216.6 | -21.5 | 271.4 |
| +1.65 | 3.7 | 283.0 | 3.5 | 5.9 | 3.4 | 301.1 |
| +1.80 | 4.7 | 4.5 | 4.8 | 4.6 | 4.6 | 21.4 |

The figures that the bench prints, with CPU of one run of the deck on a shared machine:

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Mean charge against the offset, worst (fC) | 144.5 | 0.0 | 15.0 | 0.0 | 99.2 | 0.0 |
| Single cycle against the offset, worst (fC) | 146.0 | 0.0 | 141.3 | 0.0 | 101.2 | 0.0 |
| Spread over four cycles, worst (fC) | 6.6 | 3.9 | 215.1 | 8.3 | 5.6 | 50.8 |
| Dead zone, ref ahead (ps) | 541 | 524 | 988 | 574 | 498 | 493 |
| Dead zone, fb ahead (ps) | 490 | 496 | 906 | 535 | 466 | 470 |
| Reach, ref ahead (ns) | 0.90 | 1.65 | 1.35 | 1.50 | 1.20 | 1.65 |
| Reach, fb ahead (ns) | 0.90 | 1.65 | 1.35 | 1.50 | 1.20 | 1.65 |
| fb 5 % slow, charge per cycle (fC) | 19.1 | 112.5 | 1.6 | 80.1 | 75.5 | 147.3 |
| fb 5 % fast, charge per cycle (fC) | -19.4 | -113.2 | -1.1 | -79.0 | -76.9 | -149.6 |
| CPU (s) | 275 | 135 | 236 | 139 | 265 | 122 |

The dead zone is the offset where the charge passes 20 fC, and the reach is the last offset up to which the charge then grows. Beyond the reach the pfd loses the leading edge and settles with the other input ahead by less than the dead zone, so the charge falls to a few fC with the right sign. At fast and 1.8 ns the first of the four cycles still pumped 57 fC while the pfd moved to that state, which gives the spread of 51 fC. At slow before, the dead zone and the reach are read from charges that change from cycle to cycle and mean little.

Inside the dead zone a few fC remain in every run, before and after, with the sign of the offset at 0.15 to 0.45 ns. They fall by about a third over the four cycles, as a settling after the start of the run would. The 14 to 20 fC that the model bench read at slow with 0.3 to 0.6 ns of lead did not appear on this bench with either pfd (2.9, 4.0 and 9.4 fC before). That bench feeds dzpump from the bias block and holds vtune with a source, and the difference was not followed further.

The reset pulse is now 90 to 180 ps, against about 400 ps at tt before, so the ramp of dzpump is no longer back above its trip point when UP and DN fall at large offsets. Both steering switches conduct while UP and DN are low, and no wrong-sign charge appears in the sweep. The ramp also has less time to recharge before the next edge at large offsets, which shortens the dead zone for those cycles and steepens the charge beyond 1.35 ns (tt, 209 to 283 fC from 1.35 to 1.65 ns against about 30 fC a step below).

The hold testbench carries only the pfd reset pulse into dzpump, and its handover drift integrates the charge those pulses leave on the pump switches. signoff sim of the hold bench on the netlists of commit ca32ceb (schematic) gave these figures in mV, beside those of commit 7268836 in the note "Current into vtune with both pumps idle":

| Figure (mV) | tt | slow | fast |
|---|---|---|---|
| vtune drift over 100 ns, handover, kit flip-flops | -0.22 | 0.33 | -0.18 |
| vtune drift over 100 ns, handover, dynamic stages | -0.07 | -0.09 | -0.07 |
| vtune_drift_mv | 0.12 | 0.14 | 0.14 |
| enable_step_mv | 0.56 | 0.53 | 0.63 |
