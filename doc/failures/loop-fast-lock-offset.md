# Loop: lock offset at fast stale once the frequency pump was quiet

The first loop bench run at fast with the ibias clamp in dzpump (commit b8fdd20, schematic) met the lock row (0.763 ps) but gave a phase-step error of 20.25 % against the specification's 20 %. Its static phase error was -13.98 ps, where LOCK_OFFSET_PS held -11.9 ps from the runs before the clamp, so the run started 8.1 ps from its lock point instead of 6 ps. The run cost 1102 CPU-s and 1422 CPU-s with its passes and gains.

## Cause

Before the clamp, dzpump removed charge from vtune at fast while fll_en was low (10 fC in the first cycle, then about 1 fC a cycle, note "dzpump: pump switches toggle in lock with fll_en low"). That pulled the tank down in the bench's 2.5 ns free-running passes too. The first pass at vtune 1.344 V read 15.99931 GHz before the clamp and 16.00065 GHz after it, so the bench now settles at a vtune 3.2 mV lower (1.3425 V against 1.3456 V), and the lock point moved from -11.9 ps to about -14.0 ps. The lock offsets at tt and slow lie within 0.2 ps of their runs (-13.86 ps at tt, -14.07 ps at slow in a run started 1.3 ps from lock).

The phase-step error at fast is marginal on every design so far (19.5 % with the kit flip-flop pfd, 19.9 % with the dynamic pfd). The model keeps an overshoot of about 15 % of the start to the 50th cycle, while the transistor loop returns to its lock point by then, and the largest difference falls at the end of the run.

## Fix tried

LOCK_OFFSET_PS at fast is now -14.0 ps, the static phase error of that run, as the constant defines. The start is then 6 ps from the lock point again, but the agreement did not come back. The loop bench at fast (signoff sim, schematic, the netlists of commit b8fdd20):

| Figure | offset -11.9 ps | offset -14.0 ps |
|---|---|---|
| start from the lock point (ps) | 8.08 | 6.00 |
| lock drift (ps) | 0.763 | 0.715 |
| static phase error (ps) | -13.98 | -13.63 |
| phase-step error (%) | 20.25 | 22.01 |
| CPU of the loop run, and of the bench (s) | 1102 and 1422 | 862 and 1151 |

The error is still rising by about 0.07 ps a cycle over the last ten cycles, so the static phase error taken from them sits a few tenths of a picosecond off the lock point, and that share weighs more against a 6 ps start than against 8 ps. The agreement row at fast stays open. It needs either a run long enough to settle at fast or the model's overshoot at fast traced against the transistor loop.
