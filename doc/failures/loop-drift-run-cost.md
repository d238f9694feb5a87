# Loop: the drift run takes the slow corner past 30 CPU-min

The loop bench now finds the core's operating point (1 to 2 CPU-s) and runs 15 ns free-running at the vtune preset with the reference held low before its free-running passes, so that the start's drift is measured at every corner. Lock still holds from that start, but the bench's cost at slow went past the 30 CPU-min a corner of the specification. Both runs are `signoff sim signoff/txpll.toml loop` on dfb6543 (schematic), on a machine shared with other simulations.

| Figure | tt | slow |
| --- | --- | --- |
| lock_drift_ps | 0.323 | 0.375 |
| step_error_pct | 17.7 | 13.5 |
| Static phase error (ps) | -14.32 | -16.27 |
| free_drift_mhz | 0.343 | 0.295 |
| Free-running passes, error of the last (MHz) | 1, 0.290 | 2, 0.151 |
| Drift run (CPU-s) | 144 | 150 |
| Passes (CPU-s) | 58 | 131 |
| Lock run (CPU-s, time points) | 1032, 81,888 | 1499, 130,250 |
| CPU of a time point (ms) | 12.6 | 11.5 |
| Whole bench (CPU-min) | 22.9 | 31.8 |

Fast was not run in full. Its drift run took 203 CPU-s by hand, and its bench took 27.2 CPU-min on 76bb0f8 before the drift run existed, so about 30.6 CPU-min are expected there.

Cause: the drift run costs 2.4 to 3.4 CPU-min at the loop's step, and slow already spends 25 CPU-min on its 80 reference cycles.

Fix: not made here. The plan lets the two-run arrangement take over at a corner past 30 CPU-min, or the drift run can leave the loop bench for a make target that runs `--drift-only` at every corner and records its figures, which keeps the bench at its earlier cost.
