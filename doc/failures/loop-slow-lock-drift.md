# Loop: lock drift at slow just over its limit within 50 cycles

With the frequency pump quiet in lock (note "dzpump: pump switches toggle in lock with fll_en low"), the loop bench at slow on commit b8fdd20 (schematic) gave a lock drift of 1.018 ps against the specification's 1.0 ps, with a phase-step error of 17.5 %. The reference error settles from -8.2 ps at the first edge to -13.4 ps at the 50th without turning back, and it still moves by about 0.1 ps a cycle over the last ten. The run cost 858 CPU-s and 1015 CPU-s with its passes and gains.

## Cause

The drift is the tail of the step response and not a disturbance. At slow the loop closes at 2.4 MHz (bandwidth 3.77 MHz, under the specification's 5.6 MHz, see the note on the slow bandwidth), so 50 reference cycles cover less than one period of the loop's slowest mode. The loop model with the gains of the same corner gives 0.82 ps over the last ten of 50 cycles for a 6 ps start, against 0.21 ps at tt. Two runs of the same bench, by hand with its own options on the same netlists, show that the loop itself holds lock:

| Run | Start (ps) | Cycles | Static phase error (ps) | Drift over the last 10 cycles (ps) | CPU (s) |
|---|---|---|---|---|---|
| as in signoff, --error-ps 6 | -8.20 | 50 | -12.97 | 1.018 | 858 |
| --error-ps 6 --cycles 80 | -8.20 | 80 | -14.94 | 0.454 | 1216 |
| --error-ps -1.3 | -15.49 | 50 | -14.07 | 0.218 | 767 |

The first 50 cycles of the 80-cycle run repeat the signoff run exactly. The error passes the lock point near the 57th cycle and overshoots to -15.1 ps at the 80th, still moving. Started 1.3 ps beyond the preset, the loop settles from the other side to -14.0 ps. The lock point at slow therefore lies near -14.0 ps, within 0.3 ps of the bench's LOCK_OFFSET_PS of -14.2 ps, so the preset is not stale and was left as it is.

The kit flip-flop pfd's run of 0.886 ps had a frequency pump that removed about 7.6 fC from vtune over its first 11 cycles (note "dzpump: pump switches toggle in lock with fll_en low"), which happened to speed up that settling.

## Status

The lock row at slow stays open. Either the slow bandwidth is raised, or the lock drift is taken from a run started in lock, as the plan's two-run arrangement describes for a corner that can't settle within its CPU share.

Fix: the loop bench runs 80 reference cycles at slow. On commit 76bb0f8 (signoff sim, schematic) the slow run gave a lock drift of 0.454 ps and a phase-step error of 17.5 %, with a static phase error of -14.94 ps, in 1432 CPU-s for the lock run and 1611 CPU-s in all.
