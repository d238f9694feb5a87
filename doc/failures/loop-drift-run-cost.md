# Loop: the drift run takes the slow and fast corners past 30 CPU-min

The loop bench now finds the core's operating point (1 to 2 CPU-s) and runs 15 ns free-running at the vtune preset with the reference held low before its free-running passes, so that the start's drift is measured at every corner. Lock still holds from that start, but the bench's cost at slow and fast went past the 30 CPU-min a corner of the specification. Every run is `signoff sim signoff/txpll.toml loop --corner CORNER` on dfb6543 (schematic), on a machine shared with other simulations.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| lock_drift_ps | 0.323 | 0.375 | 0.429 |
| step_error_pct | 17.7 | 13.5 | 21.5 |
| Static phase error (ps) | -14.32 | -16.27 | -11.57 |
| free_drift_mhz | 0.343 | 0.295 | 0.412 |
| Free-running passes, error of the last (MHz) | 1, 0.290 | 2, 0.151 | 2, -0.053 |
| Drift run (CPU-s) | 144 | 150 | 191 |
| Passes (CPU-s) | 58 | 131 | 225 |
| Lock run (CPU-s, time points) | 1032, 81,888 | 1499, 130,250 | 1217, 81,877 |
| CPU of a time point (ms) | 12.6 | 11.5 | 14.9 |
| Whole bench (CPU-min) | 22.9 | 31.8 | 30.3 |

Fast also went past 30 CPU-min, and its agreement of 21.5 % misses the 20 % row as it did on 76bb0f8 (22.0 %), before the drift run existed. Before it, the three corners took 19.3, 26.9 and 27.2 CPU-min on 76bb0f8.

Cause: the drift run costs 2.4 to 3.2 CPU-min at the loop's step. Slow spends 25 CPU-min on its 80 reference cycles, and fast needed two passes at 14.9 ms a point.

Fix: not made here. The plan lets the two-run arrangement take over at a corner past 30 CPU-min, or the drift run can leave the loop bench for a make target that runs `--drift-only` at every corner and records its figures, which keeps the bench at its earlier cost.

Fix: the drift run is now a bench of its own, `drift` in signoff/txpll.toml (`python -m filament.loopbench --drift-only`), with a stretch row free_drift of at most 1 MHz that gates nothing. The loop bench walks out from its preset on its first phase pass, and with the trimmed core's higher bandwidth at slow it runs 50 cycles there instead of 80.
