# Lock asserted before the sub-sampling loop pulls in

The logic bench closes the RTL around the real-number block models with the tt values as defaults (model, not transistors). Its code0 case moves the reference to 543.5 MHz, so that 32 times its frequency (17.393 GHz) lies where only code 0 reaches. The band search ends on code 0 with vtune held at 1.25 V, and the frequency loop then slews vtune towards 1.73 V. ss_en rose at 10.47 us with the tank 133 MHz below the target, because a short window within 1 of 32 counts accepts anything within about 3 %. lock rose at 12.89 us with the tank 41 MHz above the target and vtune at 1.83 V, on the overshoot of the frequency loop, and fll_en fell with it. At the end of the hold the tank was still 36 MHz off, and the case failed on the bench's check that every reference edge from 1,500 reference cycles after lock lies within 1 ps of the lock point. With a hold of 20,000 cycles the sub-sampling loop pulled in by itself 24.4 us after lock.

The edge case (14.240 GHz, code 15 with vtune near 0.6 V) failed the same way. ss_en rose with the tank 177 MHz above the target, lock rose with it 31 MHz below, and phase lock came 19.6 us after lock. The normal case is not affected, because its vtune moves by only 0.11 V and the frequency loop has settled before the long window (phase lock 0.26 us after lock).

Cause: the long window that confirms lock accepts 1 count in 128, which is 135 MHz at 16 GHz, while the sub-sampling loop pulls in over about 9 MHz. The frequency loop (20 uA into the loop filter, natural frequency near 470 kHz and damping near 0.18 with R1 and C1) rings for several microseconds after a slew of a few hundred millivolts, and nothing in the sequence waits for it. Once fll_en is low, the counts stay within 1 of the target, so the false lock is never noticed.

Fix: open. Two were tried on the models:

- A second long window within 1 of the target before lock is asserted, with fll_en still high, on a copy of the sequencer. The edge case then passed, but code0 reached phase lock 2.79 us (1,516 reference cycles) after lock, just outside the bench's 1,500, and the cold start at tt grew from 12.8 to 14.9 us.
- A frequency loop pump of 60 uA (+dz_pump_ua=60, damping near 0.31) with the sequencer as it is. All six cases passed, code0 reached phase lock 0.13 us after lock, and the cold start stayed at 12.8 us. 100 uA passed as well.

A damped frequency loop therefore serves better than a longer confirmation. The 20 uA was a wrong default of the bench, not the circuit: the dzpump block bench at tt gives 186 uA for UP and 185 uA for DN, with a dead zone of 567 ps (UP) and 511 ps (DN), on the schematics of commit 2b84006. The bench now takes 186 uA and 540 ps as its tt defaults (damping near 0.55 with R1 and C1), and the model bench passes the figures measured at each corner. With those defaults all six cases pass, code0 reaches phase lock 0.03 us after lock and edge 0.09 us after lock, and the cold start stays at 12.8 us. The sequencer is unchanged.

Figures: logic bench, all cases, tt defaults, block models and bench of commit 4c3720f, with the RTL of the start-up logic at commit 2b84006 of its branch.
