# Loop bench from the opposite start

In CI the loop bench starts each corner at its lock offset, settles 11 reference cycles, steps the reference by +6 ps and judges that step against the lock point of the 11 edges before it. Here the same bench starts on the other side, 6 ps below the lock offset, with the first free-running pass 50 mV above the vtune preset, and settles 60 cycles before the same step. It shows how far the lock point that the bench measures, and with it row agreement, still depend on the start.

## Run

`make -j3 loop-starts` on commit 30f453b (circuits, benches and code as f82d4ac, which CI ran), schematic, one `signoff sim` a corner through benches/loop_starts.toml, which includes txpll's configuration with three times its time-outs. The loop bench takes `--start-ps -6 --preset-offset-mv 50 --settle 60` from LOOP_BENCH_OPTIONS. The three corners ran side by side on a machine that ran one to three other simulations.

A first try with 100 cycles to settle ran past the loop bench's 60 minutes at every corner, with CI running beside it, and gave no figures.

## Results

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| First pass, 50 mV over the preset (GHz) | 16.0235 | 16.0338 | 16.0229 |
| Passes to 0.2 MHz, vtune at the start (V) | 5, 1.4111 | 4, 1.2704 | 16.0229ES |
| Start against the lock point that the run measured (ps) | -6.71 | -6.83 | -6.73 |
| Lock point, 11 edges before the step (ps) | -10.78 | -13.66 | -8.55 |
| Lock point of CI's start in lock (ps) | -11.44 | -14.45 | -9.27 |
| Spread of the 11 edges before the step (ps) | 0.22 | 0.19 | 0.22 |
| Lock drift, last ten cycles (ps) | 0.372 | 0.579 | 0.594 |
| Phase-step error against the model (%) | 11.8 | 13.0 | 10.2 |
| Same row in CI (%) | 8.8 | 14.3 | 5.8 |
| CPU of the bench (CPU-min) | 29.9 | 29.9 | 41.0 |

The passes take out the 50 mV, so each run starts on frequency, and its start is a phase step alone. Both rows are met at every corner from this start.

## Reading

The lock point from the opposite start lies 0.66, 0.79 and 0.71 ps above CI's at tt, slow and fast. After 60 cycles the error has come back from -6 ps, overshot and is still returning on the slow tail that the filter zero (0.9 MHz) leaves, which the model puts at about 10 % of the start there. The spread of the 11 edges (0.2 ps) does not show it, because the tail falls only about 0.02 ps a cycle. The step is then judged from a lock point that is off by a tenth of the step, which moves the figure by up to 10 points, here +3.0, -1.3 and +4.4 points at tt, slow and fast.

Removing the start from the lock point altogether would take about three time constants of that tail (some 250 cycles) or a second run without the step to subtract, and either would take the loop bench far past CI's budget. CI therefore starts in lock, at offsets that the settling of earlier runs approached, and prints the spread before the step so that a stale offset shows (failure note "Loop: the lock point and the phase step depended on the start").
