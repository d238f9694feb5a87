# Closed-loop response on transistors

The bandwidth and margin rows are read off the loop model, whose gains and delay the model bench measures on block runs at each corner. The response bench checks them on the whole IP. It starts the loop bench's run in lock, and from the step edge on it moves every reference edge late by 1.5 ps times the sum of a sine at 5.6 MHz and one at 10.4 MHz, the two ends of the bandwidth row. After 30 reference cycles the tank's falling crossing paired with each reference edge, and the reference's own crossing at refbuf's output, are read against a regular 2 ns grid over 98 cycles. Each tone is fitted on both trains with a quadratic trend taken out (`loop.tone_response`), and the closed-loop gain at each tone is the tank's over the reference's.

The -3 dB point lies inside the row when the gain at 10.4 MHz is under -3.01 dB and the gain at 5.6 MHz over it. The two rows of benches/response.toml hold exactly that. The two tones keep the detector's error within about 20 deg of tank phase, where its sine is within 2 % of its slope. A run costs about 40 to 50 CPU-min on transistors, so the bench stays out of CI and runs as `make -j3 loop-response`, whose results are recorded here.

## Results

`make -j3 loop-response` on 2b86aea, schematic with iqdiv extracted, the three corners side by side with the CI run of the same commit. The last columns give the loop model fitted to the two tones, with the filter and Kvco of the model bench in that CI run and its Kss and delay free.

| Corner | 5.6 MHz (dB, deg) | 10.4 MHz (dB, deg) | Fit residual (ps) | Fitted Kss over the model's, delay (ns) | Fitted bandwidth (MHz), margin (deg) | Model bench (MHz) | CPU (CPU-min) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -0.46, -56.5 | -3.36, -100.5 | 0.040 | 0.99, 2.71 | 9.69, 61.5 | 9.76 | 39.1 |
| slow | -3.38, -81.3 | -8.28, -122.6 | 0.055 | 0.90, 3.00 | 5.54, 63.9 | 6.34 | 39.4 |
| fast | -0.19, -52.6 | -2.98, -91.3 | 0.032 | 1.03, 2.37 | 10.22, 62.3 | 9.77 | 48.1 |

tt meets the row. Slow's gain at 5.6 MHz lies 0.37 dB under -3 dB and fast's at 10.4 MHz 0.03 dB over it, so the transistor loop misses the row at both ends, and the miss stands in `signoff/pending`. The fitted bandwidth at fast (10.22 MHz) does not see the miss that the tone shows, because a model with a pure delay fits the two tones only to about 0.02 of their gain. The tones themselves are the figure.

On the circuits of 755d3fb, with the former gmpump, fast read +0.16 dB at 5.6 MHz and -2.28 dB at 10.4 MHz (response bench of 2177fd1), about 11.3 MHz. The two attempts between are in the failure note "Loop: the transistor loop's bandwidth above 10.4 MHz at fast".

## Reading

The model bench now follows the transistors at tt within 1 % of Kss and 0.1 ns of delay, and at fast within 3 % and 0.15 ns. At slow the whole IP carries 0.90 of the model's Kss and 0.4 ns less delay. The model drives the sampler at the base nodes' own level and amplitude, so that part of the difference, which the sampler's followers made, is gone. What is left at slow was not found. The loop bench's phase step agrees with the model within 14.3 % there (CI run of 2b86aea).

The spread between fast and slow on transistors, about 1.9, is wider than the row's 10.4 over 5.6, so no gm meets both ends. It comes from the sampler's gain over temperature, the cause of the Kss span's misses, and from the delay's peaking, which is largest at slow. Shortening the delay took more bandwidth from slow than from fast.

No run with a single tone was made, so any interaction of the two tones through the detector's sine is not separated from these figures.
