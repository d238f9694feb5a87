# Loop: the transistor loop's bandwidth above 10.4 MHz at fast

The bandwidth row was read off the loop model alone, which held half a reference period (1 ns) of delay from the sample to the pump's charge, Kss from the slope of the sine fitted to the sampler, and Kvco over 0.1 V either side of the lock vtune. The response bench (`make loop-response`, note "Closed-loop response on transistors") moves the reference edges of the whole IP in lock by 1.5 ps at 5.6 MHz and at 10.4 MHz and fits each tone on the tank. On the circuits of 755d3fb (response bench of 2177fd1, schematic with iqdiv extracted) it read +0.16 dB at -49.3 deg at 5.6 MHz and -2.28 dB at -88.3 deg at 10.4 MHz at fast. The gain at 10.4 MHz lies above -3 dB, so the -3 dB point lies above the row's 10.4 MHz, where the model bench gave 10.13 MHz. The loop model with the same filter fitted to the two tones needs 1.12 times the model bench's Kss times Kvco and 2.55 ns of delay, and gives 11.3 MHz.

The loop bench's phase step did not show it. Its agreement row read 8.5 % at fast, and a fit of gain and delay to its 35 cycles read 10.35 MHz at fast and 5.64 MHz at slow, moving by more than 1 MHz for a 0.2 ps error in the lock point.

## Cause

We stepped the reference of the model bench's detector deck by a quarter of a tank period in one run and read the pump's charge after the step (by hand at tt on 755d3fb's netlists). Only 46 % of the new charge came in the first cycle, 39 % in the second and the rest over four more, a centre 2.72 ns after the sample.

- gmpump's mirrors, 16 um by 1 um nMOS and 32 um by 1 um pMOS, put about 0.2 and 0.3 pF on 20 uA diodes. The output current rose over the whole 1 ns window and tailed off over the next 1.5 ns. With the mirrors at 0.45 um alone the centre came 1.72 ns after the sample.
- sspd's sampling level sits behind 0.15 pF coupling capacitors and 20 kOhm to vcm, 3.5 ns. Each track phase shares charge between the hold capacitance and the coupling capacitor, and that charge drains back over several cycles, so each held value keeps about 8 % of the last.

The gain was off as well. The slope at the detector's zero lies 2 to 3 % above the slope of the fitted sine, Kvco at the lock vtune 2 to 6 % above its value over 0.1 V, and the deck drove the base nodes at vdd - 0.95 V, where the IP holds them at 1.20 V at slow and 1.73 V at fast, which put slow's Kss 7.5 % high.

## First attempt: no memory and fast mirrors

sspd's sampling-level resistors at 2 kOhm (3.8 um of 0.5 um rppd) and gmpump's mirror devices at 7.2 um by 0.45 um (nMOS) and 14.4 um by 0.45 um (pMOS), at the same W/L, took the delay to 1.34, 1.90 and 1.14 ns at tt, slow and fast (model bench, signoff sim on the circuits of this attempt). Without the memory Kss fell by 6 to 13 %, most at slow, and gmpump's degeneration halves went to 37.5 um. The response bench then read on transistors:

| Tone | tt | slow | fast |
| --- | --- | --- | --- |
| 5.6 MHz (dB, deg) | -0.34, -51.5 | -3.53, -78.4 | -0.01, -47.4 |
| 10.4 MHz (dB, deg) | -3.03, -91.8 | -8.37, -115.4 | -2.53, -83.2 |

Fast still lay above 10.4 MHz and slow now lay under 5.6 MHz. The model fitted to these tones gives 10.15, 5.41 and 10.96 MHz, a spread of 2.03 between fast and slow against the 1.86 that the row allows, so no gm fits both ends. The memory had carried more gain at slow than at fast, and the peaking of the longer delay had lifted slow more. The sampling-level resistors went back to 20 kOhm.

## Second attempt: fast mirrors alone

With sspd as it was, the mirrors at 0.45 um and the degeneration halves at 48.5 um (5 % less gm), the model bench put the delay at 1.66, 2.29 and 1.42 ns and the bandwidth at 9.62, 5.82 and 9.80 MHz at tt, slow and fast, with the sampler at the base nodes' own level. The response bench read on transistors:

| Tone | tt | slow | fast |
| --- | --- | --- | --- |
| 5.6 MHz (dB, deg) | -0.54, -54.2 | -4.09, -81.4 | -0.19, -50.1 |
| 10.4 MHz (dB, deg) | -3.43, -95.4 | -9.02, -118.3 | -2.93, -86.8 |

Both ends missed again. Fitted to the tones, tt follows the model (0.99 of its Kss), fast carries 1.04 of it and slow 0.88, about 5.0 MHz at slow and 10.3 MHz at fast. The Kss span's low end at slow also fell to 5.19 MHz in the model, where the old mirrors give 6.10 MHz. The shorter delay takes the peaking that slow needs, so the mirrors went back to 1 um.

## Fix

The delay stays, and the model holds it. gmpump's degeneration halves are 52.5 um of 0.5 um rppd in place of 46 um, so that the transistor loop with its delay keeps its bandwidth under 10.4 MHz at fast. The model bench now measures the delay from sample to charge, Kss at the detector's zero and Kvco over 20 mV at the lock vtune, with the sampler driven at the base nodes' own level (note "Results in detail"). With the old circuits that model reads 10.67, 6.88 and 10.70 MHz at tt, slow and fast (model bench, signoff sim on e2e86c4), so it shows the fault that the old model did not.

The CI run of 2b86aea reads 9.76, 6.34 and 9.77 MHz and 61.6, 62.9 and 62.8 deg at tt, slow and fast in the model, with delays of 2.63, 3.39 and 2.23 ns. The response bench on the same commit reads on transistors:

| Tone | tt | slow | fast |
| --- | --- | --- | --- |
| 5.6 MHz (dB, deg) | -0.46, -56.5 | -3.38, -81.3 | -0.19, -52.6 |
| 10.4 MHz (dB, deg) | -3.36, -100.5 | -8.28, -122.6 | -2.98, -91.3 |

Read that way, this third attempt met the row at tt and missed it at slow and, by 0.03 dB, at fast.

## The response bench's window

Every reading above was fitted from 30 reference cycles after the tones' onset, over 98 cycles. The onset starts a transient that dies out with the loop's slowest poles, and at slow, with its 3.9 MHz crossover, it had not died out. The loop model's own sampled loop, driven with the bench's stimulus and read over that window with the model bench's figures of the CI run of 2b86aea, reads -2.75 dB at 5.6 MHz at slow where its gain is -2.18 dB, and -0.34 and -0.31 dB at tt and fast against -0.08 and -0.07 dB. At 10.4 MHz it reads within 0.05 dB. So every slow reading at 5.6 MHz above lies about 0.5 dB low, and the slow misses, the spreads of 1.9 and 2.03 and "no gm fits both ends", drawn from them, were not shown.

The fit now starts 90 cycles after the onset, where the model's sampled loop reads within 0.01 dB of its gain at every corner, and a test holds it within 0.1 dB at slow. On the circuits of the third attempt (`make -j3 loop-response` on b057ad0) the whole IP reads:

| Tone | tt | slow | fast |
| --- | --- | --- | --- |
| 5.6 MHz (dB, deg) | +0.04, -57.5 | -2.64, -82.8 | +0.15, -53.5 |
| 10.4 MHz (dB, deg) | -3.33, -102.5 | -8.20, -126.5 | -2.94, -92.6 |

tt and slow meet the row. Fast misses it by 0.07 dB at 10.4 MHz, so the row stands in signoff/pending as unmet with that figure after three attempts.
