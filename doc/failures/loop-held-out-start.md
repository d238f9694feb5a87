# Loop: the phase step from the opposite start misses agreement at tt

The loop bench was run at tt from the other side of the lock point and from a vtune preset 50 mV off, as the held-out comparison asks: `--error-ps -6 --preset-offset-mv 50` on the loop command, run by `signoff sim signoff/txpll.toml loop --corner tt` on the sources of commit 20cd269 (schematic, 24.7 CPU-min with the search and the gain runs). The operating point was found at the preset as usual, and the first free-running pass started 50 mV higher at 16.0195 GHz. Three passes brought the tank to 16.00005 GHz, so the preset does not decide the vtune that the run starts from.

| Start | lock_drift_ps | static_phase_error_ps | step_error_pct | vtune start, end (V) |
| --- | --- | --- | --- | --- |
| +6 ps, at the preset (CI on a clean clone of fda5b06) | 0.201 | -13.53 | 16.8 | 1.3618, 1.3642 |
| -6 ps, 50 mV off | 0.369 | -11.54 | 23.0 | 1.3605, 1.3639 |

The lock row holds from both starts. The agreement row misses by 3 points from the opposite start.

Two things set the figure. The lock point is the mean error of the last ten of the 50 cycles, and the loop has not settled then: the filter zero at R1 C1 (0.9 MHz) leaves a tail that the loop model puts at 15 % of the start at cycle 50 (-0.9 ps from +6 ps, +1.2 ps from -8 ps). The two starts therefore end 2.0 ps apart in static phase error, and the true lock point lies between them. Measured from the last-ten mean, the start was -8.15 ps rather than -6 ps, about 47 degrees of the tank, where the sampled sine has fallen to 0.68 of its slope at the lock point. The transistors then move 0.06 ps in the first five cycles where the linear model moves 0.75 ps, and the largest difference (1.9 ps at cycles 20 to 30) is 23 % of the start.

A lock point estimated with the model's own tail was tried on the four runs at hand. It brought tt to 9.0 % and 17.4 % and slow to 3.7 %, but fast went from 19.5 % to 22.5 %, so the measure was left as it is. The remedy is a start within 6 ps of the true lock point from either side, which needs that point from a longer run at each corner, and a look at the detector's large-signal slope in the model. Neither has been done. The row agreement stays met in CI from the +6 ps start, and this run is the record of the opposite start.

Later: the step is now applied to a loop already in lock and judged against the lock point measured before it, and the opposite start is run at every corner by `make -j3 loop-starts` (failure note "Loop: the lock point and the phase step depended on the start").
