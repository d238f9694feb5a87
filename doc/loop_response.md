# Closed-loop response on transistors

The bandwidth and margin rows are read off the loop model, whose gains and delay the model bench measures on block runs at each corner. The response bench checks them on the whole IP. It starts the loop bench's run in lock, and from the step edge on it moves every reference edge late by 1.5 ps times the sum of a sine at 5.6 MHz and one at 10.4 MHz, the two ends of the bandwidth row. After 90 reference cycles the tank's falling crossing paired with each reference edge, and the reference's own crossing at refbuf's output, are read against a regular 2 ns grid over 98 cycles. Each tone is fitted on both trains with a quadratic trend taken out (`loop.tone_response`), and the closed-loop gain at each tone is the tank's over the reference's.

The tones' onset starts a transient that dies out with the loop's slowest poles. After 90 cycles the loop model's own sampled loop, driven with the bench's stimulus and read over the bench's window, reads within 0.01 dB of its gain at both tones at tt, slow and fast, and a test in tests/test_loopbench.py holds it within 0.1 dB at slow with the model bench's figures of the CI run of 2b86aea.

The -3 dB point lies inside the row when the gain at 10.4 MHz is under -3.01 dB and the gain at 5.6 MHz over it. The two rows of benches/response.toml hold exactly that. The two tones keep the detector's error within about 20 deg of tank phase, where its sine is within 2 % of its slope. A run costs about 55 to 70 CPU-min on transistors, so the bench stays out of CI and runs as `make -j3 loop-response`, whose results are recorded here.

## Results

`make -j3 loop-response` on b057ad0, schematic with iqdiv extracted, the three corners side by side on 8 cores with nothing else running (71.9 min of wall time). Its circuits are those of the CI run of 2b86aea. The model columns are the loop model's closed-loop gain L/(1+L) at each tone with that CI run's Kss, Kvco, filter and delay (`model.closed_loop`).

| Corner | 5.6 MHz (dB, deg) | 10.4 MHz (dB, deg) | Model at 5.6 MHz (dB, deg) | Model at 10.4 MHz (dB, deg) | Fit residual (ps) | Model bench bandwidth (MHz) | CPU (CPU-min) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +0.04, -57.5 | -3.33, -102.5 | -0.08, -57.1 | -3.53, -98.1 | 0.040 | 9.76 | 56.4 |
| slow | -2.64, -82.8 | -8.20, -126.5 | -2.18, -79.0 | -7.60, -118.9 | 0.055 | 6.34 | 57.1 |
| fast | +0.15, -53.5 | -2.94, -92.6 | -0.07, -54.6 | -3.47, -91.1 | 0.032 | 9.77 | 70.3 |

tt and slow meet the row, slow with its gain at 5.6 MHz 0.37 dB over -3.01 dB. Fast's gain at 10.4 MHz lies 0.07 dB over -3.01 dB, so its -3 dB point lies just above 10.4 MHz and the transistor loop misses the row at fast. The miss stands in `signoff/pending`, and the three recorded attempts are in the failure note "Loop: the transistor loop's bandwidth above 10.4 MHz at fast".

## Reading

The transistors read more gain than the model at tt (0.12 and 0.20 dB at 5.6 and 10.4 MHz) and at fast (0.22 and 0.53 dB), and less at slow (0.46 and 0.60 dB, with 3.8 and 7.6 deg more lag). The model thus puts fast's -3 dB point under 10.4 MHz where the transistors put it above. The cause of the difference at fast and at slow was not found, and no model was fitted to these tones. The loop bench's phase step agrees with the model within 5.6, 14.3 and 8.7 % at tt, slow and fast (CI run of 2b86aea).

Whether a lower gmpump gm would take fast under the row while slow stays over it was not simulated on this bench.

No run with a single tone was made, so any interaction of the two tones through the detector's sine is not separated from these figures.
