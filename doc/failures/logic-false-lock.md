# Lock asserted before the sub-sampling loop pulls in

The logic bench closes the RTL around the real-number block models with the tt values as defaults (model, not transistors). Its code0 case moves the reference to 543.5 MHz, so that 32 times its frequency (17.393 GHz) lies where only code 0 reaches. The band search ends on code 0 with vtune held at 1.25 V, and the frequency loop then slews vtune towards 1.73 V. ss_en rose at 10.47 us with the tank 133 MHz below the target, because a short window within 1 of 32 counts accepts anything within about 3 %. lock rose at 12.89 us with the tank 39 MHz above the target and vtune at 1.82 V, on the overshoot of the frequency loop, and fll_en fell with it. Five microseconds later the tank was still 36 MHz off, and the case failed on the bench's check that every reference edge from 1,500 reference cycles after lock lies within 1 ps of the lock point. With a 40 us hold the sub-sampling loop pulled in by itself 25.4 us after lock.

The edge case (14.240 GHz, code 15 with vtune near 0.6 V) failed the same way. ss_en rose with the tank 178 MHz above the target, lock rose with it 30 MHz below, and phase lock came 19.9 us after lock. The normal case is not affected, because its vtune moves by only 0.11 V and the frequency loop has settled before the long window (phase lock 0.26 us after lock).

Cause: the long window that confirms lock accepts 1 count in 128, which is 135 MHz at 16 GHz, while the sub-sampling loop pulls in over about 9 MHz. The frequency loop (20 uA into the loop filter, a crossover near 470 kHz with about 20 degrees of margin in the model) rings for several microseconds after a slew of a few hundred millivolts, and nothing in the sequence waits for it. Once fll_en is low, the counts stay within 1 of the target, so the false lock is never noticed.

Fix: open. A second long window within 1 of the target before lock is asserted, with fll_en still high, was tried on a copy of the sequencer. All six cases then passed, code0 reached phase lock 2.7 us (1,480 reference cycles) after lock, close to the bench's 1,500, and the cold start at tt grew from 12.8 to 14.9 us, still inside the specification's 20 us. A settling time in HANDOVER or a better-damped frequency loop would serve as well.

Figures: logic bench, all cases, tt defaults, block models, with the RTL of the start-up logic at commit 2b84006 of its branch.
