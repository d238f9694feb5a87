# dzpump: pump switches toggle in lock with fll_en low

With the dynamic pfd of commit b639cc5, the full CI run of commit 2a1d4e7, which carries the same schematics, gave a lock drift of 1.244 ps and a phase-step error of 118.7 % at slow, against 0.886 ps and 15.4 % with the kit flip-flop pfd. The reference error of that run first moved away from its lock point (from -8.2 to -6.9 ps over 16 cycles) and then ran the other way at about 0.12 ps a cycle to -10.2 ps, while vtune rose by 2 mV in the first 10 ns and then fell to 1.4304 V. The run with the kit flip-flop pfd did the opposite in its first cycles, with vtune falling 1.9 mV within 2 ns of the first reference edge. The frequency loop is off in both (fll_en low), so neither should have moved vtune.

## Cause

We ran a copy of the loop deck by hand at slow on the schematics, with 0 V ammeters in the outputs of dzpump and gmpump and the pfd and dzpump nodes saved, for 25 ns from the same start as the loop bench. The table gives figures of reference cycles 1 to 10, with the charge into vtune positive:

| Figure | dynamic pfd (b639cc5) | kit flip-flop pfd (20cd269) |
|---|---|---|
| fb edge after the ref edge | 1.42 ns | 1.42 ns |
| pfd state | UP for 1.42 ns | DN for 0.58 ns, the ref edge lost |
| dzpump pump node, peak | 1.22 V | 0.73 to 0.83 V |
| dzpump ramp, lowest | 0.004 V | 0.36 V |
| dzpump charge, cycles 1 to 10 | +24.1 fC | -4.1 fC |
| dzpump charge a cycle, cycles 6 to 10 | +1.91 fC | -0.17 fC |
| gmpump charge a cycle, cycle 10 | -1.93 fC | -1.71 fC |

In the loop bench the divider starts from its operating point and the frequency loop never runs, so fb lands wherever the divider's start state and delay put it. At slow that is 1.42 ns behind the reference. The dynamic pfd keeps that state and gives an UP pulse of 1.42 ns every cycle, far beyond the dead zone, so the ramp falls to ground and the pump node rises each cycle. fll_en only cuts the shared sink, so the switch nodes float, and the edges of the pump node couple through the pump switches into xu and xd. The cascodes refill those nodes from vbp, which the UP mirror copies into vtune, and from vtune itself. The net is about 2 fC a cycle into vtune, decaying slowly as the floating nodes settle. The kit flip-flop pfd loses the reference edge in its blind time and settles with fb ahead by 0.58 ns, close to the dead zone, so its pump node only half rises and the charge is smaller and of the other sign.

The same probe at the other corners, 11 ns each on the schematics of commit b639cc5, put fb 0.22 ns behind the reference at tt and 0.35 ns ahead of it at fast, both inside the dead zone. At tt the pump node peaked at 0.07 V and dzpump left 0.07 fC a cycle. At fast the ramp fell to 0.56 V, the pump node reached 0.30 V, and dzpump removed 10 fC in the first cycle and then 1.3, 0.8 and 0.6 fC a cycle, where the loop answers 0.83 fC a cycle for each picosecond. Only slow put the pfd outside its dead zone.

At slow the sub-sampling loop answers 0.30 fC a cycle for each picosecond of phase error (Kss 1.48 uA/rad), so 2 fC a cycle moves its lock point by about 6 ps. The drifting lock point in a loop of 3.8 MHz bandwidth is what the lock drift and the phase-step error measured. LOCK_OFFSET_PS was not the cause, since the static phase error of -9.67 ps belonged to a lock point that was still moving.

## Fix

The architecture drops fll_en in lock so that a drift of fb cannot start the frequency loop against the sub-sampling loop, and that must hold at any offset. With fll_en low an hv nMOS now clamps dzpump's ibias to vss, with fll_en inverted by a minimum hv inverter. The ramp current and the pump mirrors then stop together, the ramp stays high and the pump switches never close. A first fix, a switch in the ramp path, moved the dead zone (note "dzpump: fll_en switch in the ramp path moved the dead zone").

## Figures

The same probe on commit b8fdd20 (schematic, dynamic pfd, clamp) at slow:

| Figure | Value |
|---|---|
| pump node, peak | 0.04 V |
| ramp, lowest after cycle 1 | 1.12 V |
| dzpump charge, cycles 1 to 10 | +0.36 fC |
| dzpump charge a cycle, cycles 6 to 10 | +0.026 fC (13 nA, falling) |

The remaining current is the settling of the pump's switch nodes from their operating point, about 0.1 ps of lock point at slow.

The hold testbench at slow (signoff sim on commit b8fdd20, schematic) gives a locked drift of 0.133 mV and an enable step of 0.527 mV, against 0.14 and 0.53 mV on commit ca32ceb.

The fll testbench and the model bench's fll deck give the dead zone of commit b639cc5 within a picosecond, since fll_en is high in both. The loop bench on commit b8fdd20 (schematic) gives:

| Figure | tt | slow | fast |
|---|---|---|---|
| lock drift (ps) | 0.248 | 1.018 | 0.763 |
| phase-step error (%) | 17.2 | 17.5 | 20.25 |
| static phase error (ps) | -13.86 | -12.97 | -13.98 |
| CPU of the loop run, and of the bench (s) | 756 and 931 | 858 and 1015 | 1102 and 1422 |

The phase-step error at slow is back within the specification's 20 %. The lock drift there misses its 1.0 ps by 0.018 ps for another reason (note "Loop: lock drift at slow just over its limit within 50 cycles"). At fast the quiet pump moved the lock point by about 2 ps, which left the bench's lock offset stale (note "Loop: lock offset at fast stale once the frequency pump was quiet").
