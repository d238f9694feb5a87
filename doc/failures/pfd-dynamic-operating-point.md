# pfd: dynamic flip-flops break the whole IP's operating point

The pfd loses reference edges once the offset passes its blind time after the lagging edge (0.95 to 1.1 ns at tt, 1.25 to 1.4 ns at slow, 0.65 to 0.8 ns at fast), and the frequency pump then pumps the wrong way (failure note on lost edges at slow, in the model bench). A pfd of its own dynamic flip-flops, eight lv devices each and reset by a NOR of their inner nodes with no delay, fixed that on the fll block bench: no wrong-sign charge at any corner, the charge rising up to 1.65 ns at tt and fast and 1.5 ns at slow, and a dead zone of 470 to 574 ps.

In the whole IP, though, the operating point with the tank, base and lsup nodes held and rshunt at 1 GOhm failed at tt at every vtune from 1.355 to 1.369 V in 2 mV steps, and the power bench failed at tt and fast, where the kit flip-flop pfd converged at 1.361 V. Only slow converged (power 36.9 mW). The dynamic nodes of the new flip-flops have no DC value of their own, and rshunt alone does not settle Newton there.

The design therefore keeps the kit flip-flop pfd for now, and the frequency pump at slow stays open. The dynamic pfd needs its inner nodes given a DC path (a weak keeper) or a held start state in the loop bench before it can go in.

With the idle state of the dynamic pfd held by .ic in the whole-IP stimulus, the operating point converged at tt, slow and fast (power bench 45.08, 36.93 and 54.18 mW), and the model bench ran whole at slow (frequency pump 202.5 uA, dead zone 504 ps, cold start 12.83 us). A full CI run of that design, though, gave a lock drift of 1.244 ps at slow (0.886 ps with the kit flip-flop pfd) and a phase-step error of 118.7 % there, against 0.248 and 0.556 ps and 17.2 and 19.9 % at tt and fast. The dynamic pfd toggles on every reference and feedback edge while fll_en is low, and that disturbs the slow loop, whose bandwidth is 3.8 MHz. The kit flip-flop pfd therefore stays until the disturbance is traced.


The disturbance was not the pfd's own toggling. In the loop bench the frequency loop never runs, and at slow fb starts 1.42 ns behind the reference. The dynamic pfd keeps that state, so dzpump sees an UP pulse far beyond its dead zone every cycle, and with fll_en low its pump switches still toggled and left about 2 fC a cycle on vtune, enough to move the slow lock point by about 6 ps (note "dzpump: pump switches toggle in lock with fll_en low"). The kit flip-flop pfd loses the edge there and settles near the dead zone, so it left less charge, of the other sign. dzpump now clamps its ibias while fll_en is low. The runs on commit b8fdd20 (schematic) give:

| Run | tt | slow | fast |
|---|---|---|---|
| power bench, total (mW) | 45.00 | 36.88 | 54.08 |
| model bench, bandwidth (MHz) | 8.00 | 3.77 | 9.80 |
| model bench, phase margin (deg) | 58.7 | 59.7 | 58.4 |
| model bench, cold start (us) | 12.81 | 12.83 | 12.82 |
| model bench, frequency pump (uA) | 289 | 201 | 331 |
| model bench, dead zone (ps) | 440 | 503 | 316 |
| loop bench, lock drift (ps) | 0.248 | 1.018 | 0.763 |
| loop bench, phase-step error (%) | 17.2 | 17.5 | 20.25 |

The operating point converged at every corner in the power bench, and the model bench now runs whole at every corner (its fll deck holds the pfd idle state too, note "pfd: model bench operating point failed at fast"). The lock drift at slow is the loop's own settling within 50 cycles and no longer a disturbance (note "Loop: lock drift at slow just over its limit within 50 cycles"). The phase-step error at fast is marginal on every design, and the quiet pump left the lock offset there stale by 2 ps. With the offset updated it reads 22.0 % (note "Loop: lock offset at fast stale once the frequency pump was quiet").
