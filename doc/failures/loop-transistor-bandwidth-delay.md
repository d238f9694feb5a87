# Loop: the transistor loop's bandwidth above 10.4 MHz at fast

The bandwidth row was read off the loop model alone, which held half a reference period (1 ns) of delay from the sample to the pump's charge. The response bench (`make loop-response`, note "Closed-loop response on transistors") moves the reference edges of the whole IP in lock by 1.5 ps at 5.6 MHz and at 10.4 MHz and fits each tone on the tank. On the circuits of 755d3fb (response bench of 2177fd1, schematic with iqdiv extracted) it read these figures at fast.

| Tone | Gain (dB) | Phase (deg) |
| --- | --- | --- |
| 5.6 MHz | +0.16 | -49.3 |
| 10.4 MHz | -2.28 | -88.3 |

The gain at 10.4 MHz lies above -3 dB, so the closed-loop -3 dB point lies above the row's 10.4 MHz, where the model bench gave 10.13 MHz. The loop model with the same filter fitted to the two tones needs 1.12 times the model bench's Kss times Kvco and 2.55 ns of delay, and gives 11.3 MHz with 61 deg of margin. The phase step of the loop bench met its agreement row (8.5 %) with the old model, because a step of 40 cycles does not separate gain from delay. A fit of gain and delay to that step read 10.35 MHz at fast, and it moved by more than 1 MHz with a 0.2 ps error in the lock point, so the step can't stand in for the response.

## Cause

We stepped the reference of the model bench's detector deck by a quarter of a tank period in one run and read the pump's charge after the step (by hand at tt on 755d3fb's netlists). Only 46 % of the new charge came in the first cycle, 39 % in the second and the rest over four more, a centre 2.72 ns after the sample. Two parts made it.

- sspd's sampling level sits behind 0.15 pF coupling capacitors and 20 kOhm to vcm, 3.5 ns. Each track phase shares charge between the hold capacitance (about 23 fF) and the coupling capacitor, and that charge drained back over several cycles, so each held value kept part of the last. The held value crept by 8 % of a step over five cycles.
- gmpump's mirrors, 16 um by 1 um nMOS and 32 um by 1 um pMOS, put about 0.2 and 0.3 pF on 20 uA diodes. The output current rose over the whole 1 ns window and tailed off over the next 1.5 ns.

The same runs set the loop's gain. The creep of the held value raised the steady charge by about 9 %, and Kss was read from the sine fitted to the sampler, whose slope at its zero lies 1 to 3 % under the slope that the loop works on. Kvco over 0.1 V either side of the lock vtune read 2 to 6 % under its slope at the lock vtune.

## Fix

- sspd's sampling-level resistors are 2 kOhm (3.8 um of 0.5 um rppd), so the shared charge drains within the track phase.
- gmpump's mirror devices are 7.2 um by 0.45 um (nMOS) and 14.4 um by 0.45 um (pMOS), at the same W/L.
- Without the creep Kss fell by 7 to 13 %, so gmpump's degeneration halves went from 46 to 39.5 um of 0.5 um rppd.

The delay from sample to charge is now measured by the model bench at every corner and held by the loop model, Kss is the detector's slope at its zero and Kvco the slope over 20 mV either side of the lock vtune (note "Results in detail").
