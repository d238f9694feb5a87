# Loop: the lock offset at tt moved by 16 ps on the trimmed core

The loop bench starts 6 ps from the corner's lock point, which it takes from LOCK_OFFSET_PS. The first run on the trimmed core (signoff sim, schematic, tt, sources of efb8b7a with trim 8 and gmpump's degeneration at 63 um) started at -7.7 ps and settled at +2.5 ps, where the design before the trim locked at -13.7 ps. It met both rows (lock 0.391 ps, agreement 11.0 %), so +2.4 ps became the tt offset.

On the final circuits (c42bf02, trim 9, degeneration at 46 um) the run from +8.4 ps went the other way and settled at -13.4 ps, 22 ps from its start, and had not settled after 50 cycles:

| Run | Start (ps) | Lock point (ps) | lock_drift_ps | step_error_pct |
| --- | --- | --- | --- | --- |
| efb8b7a, trim 8, 63 um | -7.7 | +2.4 | 0.391 | 11.0 |
| c42bf02, trim 9, 46 um | +8.4 | -13.4 | 1.143 | 40.6 |

The detector alone locks at -10.8 ps in the model bench on both, so the second lock point is the expected one. Why the first run settled 16 ps away, a quarter of a tank period, was not found. The slow and fast runs on the 63 um pump locked at -17.9 and -9.7 ps, close to their detectors' -15.0 and -8.1 ps.

Fix: the tt offset is -13.4 ps and the run is repeated. The start still depends on an offset measured by an earlier run, which is the dependence that the review of the corners asks to remove (CR4).

Later: the offsets now only place the start of a run that measures its own lock point before a phase step (failure note "Loop: the lock point and the phase step depended on the start").
