# Loop: the lock point and the phase step depended on the start

Row agreement compared the transistor settling from a preset 6 ps off with the loop model started from the same error. The lock point that both were measured from was the mean error of the last ten of 50 cycles, and the filter zero (0.9 MHz) still leaves an undershoot of about 10 % of the start there. A start of the other sign moved that mean the other way, so the figure depended on the start (23.0 % at tt and 46.8 % at fast from -6 ps with the first pass 50 mV off, failure note "Loop: the phase step from the opposite start misses agreement at tt").

## Arrangement chosen

The step is now applied to a loop already in lock, and its lock point is measured before the step:

- The run starts at the corner's lock offset, settles 11 reference cycles, and the reference source then moves every later edge by +6 ps. The source changes over in the low phase before the edge, where the early and the late pulse trains are both low.
- The lock point is the mean error of the 11 edges before the step. The step that the row judges is the 6 ps of the source, which the model takes from rest with the detector's sine.
- The run goes on for 40, 50 and 35 cycles at tt, slow and fast, and the lock row reads the last ten of them. Slow has the lowest Kss (2.42 uA/rad) and its step takes about 45 cycles to settle to 0.6 ps in the model.

Two other ways were weighed and not taken. A second run without the step, subtracted from the first, would cancel the start exactly, but it doubles the loop bench's CPU and CI's budget has no room for it. A lock point fitted with the model's own tail was tried on the earlier runs and moved fast the wrong way (failure note on the opposite start), and a fit of the model to the run that it is judged against would weaken the row.

## Attempts

| Run | Start | tt | slow | fast |
| --- | --- | --- | --- | --- |
| 1: dc85d58, charge split by area, 15 cycles before the step and 35 after | lock offsets -12.2, -17.7 and -10.1 ps | 11.4 %, lock 0.659 ps | 11.6 %, lock 1.050 ps (missed) | stopped |
| 2: 12f084e, charges sized per node, 11 and 40, 50, 35 cycles | same offsets | 16.6 %, lock 0.229 ps | 54.4 %, lock 0.441 ps | 14.7 %, lock 0.569 ps |
| 3: f82d4ac, as 2 | lock offsets -11.5, -14.5 and -9.3 ps | 8.8 %, lock 0.222 ps | 14.3 %, lock 0.477 ps | 5.8 %, lock 0.575 ps |

All runs are `signoff sim signoff/txpll.toml loop --corner CORNER` on the schematics, one corner each, on a machine running six to nine other simulations.

The first run showed two faults of the start. The bench current pulse that moves the filter to the free-running passes' vtune was split between C1 and C2 by their areas. vtune also carries the varactor network and the pump outputs (2.2 pF in all at slow against 1.8 pF of C2), and C1 moves with the cap corner (49.3 pF at slow), so at slow vtune landed 4.6 mV above C1. R1 then evened the two out over tens of nanoseconds, a frequency step of about 2 MHz that the passes, which end 3 ns after the pulse, did not see. Each pass now charges each node from where it landed in the pass before, with the capacitance that it showed between two passes, and the search ends only with both nodes within 0.3 mV and the tank within 0.2 MHz. The slow run also missed the lock row, because 35 cycles after the step are too few for its lowest Kss.

In the second run the error still rose by about 0.05 ps a cycle before the step at tt and fast, and by 0.11 ps a cycle at slow. The loop was settling from a start 0.6 to 2.8 ps below its own lock point, because the lock offsets had been taken from the last-ten mean of earlier runs, which carries the undershoot that this note is about, and at slow also the frequency step of the old charge split. The offsets were moved to the level that the settling of those runs approached with the model's undershoot at the same edges taken out (-11.5, -14.5 and -9.3 ps). They place the start only, and each run still measures its own lock point before the step.

## Result

From the third run on, each run starts within 0.06 ps of the lock point that it measures (start_error_ps -0.061, -0.039 and -0.029 ps), and its error spans 0.27, 0.35 and 0.19 ps over the 11 edges before the step. Both rows are met at every corner. The largest difference from the model falls 7 to 11 cycles after the step, where the transistors lag by 0.53, 0.86 and 0.35 ps. At the end of the run both sit below the lock point, by 0.17 to 0.26 ps more in the model than in the transistors.

The runs took 28.7, 32.3 and 38.8 CPU-min in all at tt, slow and fast on that loaded machine (loop run 1164, 1381 and 1487 CPU-s, passes 336, 318 and 437 CPU-s), and CI's own run is the figure that counts against the 30 CPU-min a corner.

What is left of the start is the lock offset itself, which places the first edge and is measured by an earlier run. A start that far off shows as a spread before the step (settle_drift_ps), which the bench prints. The opposite start (-6 ps, first pass 50 mV off, 100 cycles to settle) is run at every corner by `make -j3 loop-starts` and recorded in the note "Loop bench from the opposite start". It meets both rows at every corner (11.8, 13.0 and 10.2 %), but its lock point after 60 cycles still lies 0.66 to 0.79 ps above the start in lock, so a start far from lock still moves the figure by a few points.
