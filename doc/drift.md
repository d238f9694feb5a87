# Free-running drift of the loop bench's start

The loop bench starts the whole IP from a held operating point, with the tank and base nodes at the core's own DC values and the filter at the vtune preset. The drift bench runs that same start free for 15 ns with the reference held low, so that neither pump moves vtune, and reads the tank frequency over windows of 32 falling crossings from 2 ns on. A start that settles slowly shows here as a frequency drift, which the loop bench would see as a frequency step in its first cycles.

The bench has a single stretch row (free_drift, at most 1 MHz), so it runs outside CI as `make -j3 drift`, through benches/drift.toml, which is txpll's configuration with the drift bench and its row added.

## Results

`make -j3 drift` on 2ba7a94, schematic with iqdiv extracted, the three corners side by side on a machine running 15 to 20 other simulations.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| vtune preset (V) | 1.4602 | 1.3175 | 1.5567 |
| Drift after the first 2 ns (MHz), goal 1 | 0.72 | 1.11 | 0.50 |
| Frequency of the last window (GHz) | 15.9942 | 15.9917 | 15.9962 |
| vtune drift over the windows (mV) | 0.17 | 0.14 | 0.15 |
| vtune at the end against the preset (mV) | +0.20 | +0.32 | +0.18 |
| CPU of the run (CPU-s) | 171 | 159 | 189 |

Slow misses the 1 MHz goal by 11 %, as it did with the former vtune presets when the drift bench ran in CI (1.11 MHz). The drift is a steady fall over the run, with vtune still within 0.2 mV, so it comes from the core's own settling after release and not from the filter. The tank runs 4 to 8 MHz under 16 GHz here because the sampler only tracks with the reference held low. With the reference running, the loop bench's pass from the same presets reads 16.0000 GHz within 0.1 MHz.

## With the coil at temperature and the PTAT tail

`make drift` on 7cd98a0, schematic with iqdiv extracted, the three corners side by side, at the presets of that commit (band 6, 2 and 11, trim 7, 11 and 4), which lock near 1.0 V:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| vtune preset (V) | 1.0392 | 1.0336 | 1.1111 |
| Drift after the first 2 ns (MHz), goal 1 | 0.71 | 1.21 | 0.47 |
| Frequency of the last window (GHz) | 15.9943 | 15.9903 | 15.9969 |
| vtune drift over the windows (mV) | 0.09 | 0.03 | 0.14 |
| vtune at the end against the preset (mV) | +0.47 | +0.52 | +0.47 |
| CPU of the run (CPU-s) | 123 | 118 | 179 |

The drift is within 0.1 MHz of the former core's at tt and fast, and slow misses the goal by 21 %. The presets have since moved to the bands of the model bench's logic run (7 and 12 at tt and fast), which this run did not cover.
