# Loop: CI on a busy machine ran the loop bench past its time-out at every corner

CI on a clean clone of 822ed27, on a machine shared with other work, ended SIGNOFF FAIL. The loop bench passed its 60 minutes at tt, slow and fast, so rows lock, lock_tt and agreement gave no value. The whole run took 297 CPU-min and 76 min of wall time for work that a quiet run did in 151 CPU-min. A time point of the whole IP cost 29 ms at tt against about 15 ms in quiet runs, and the vco bench took 27 of its 30 minutes at slow.

The loop bench of 822ed27 was run again at each corner (`signoff sim signoff/txpll.toml loop --corner CORNER`, schematic with iqdiv extracted) on a machine running 12 to 20 other simulations:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Free-running passes | 4 | 3 | 4 |
| First pass from the vtune preset (GHz) | 15.98257 | 15.99675 | 15.97512 |
| Passes (CPU-s) | 387 | 224 | 525 |
| Lock run (CPU-s, time points) | 1312, 83,981 | 1613, 100,219 | 1564, 75,851 |
| Whole bench (CPU-min) | 32.3 | 33.8 | |

Cause: every pass ran two decks, and each deck found the whole IP's operating point from scratch (about 2,300 Newton iterations, 20 CPU-s at tt, 48 s on the busiest day), so a corner spent 8 to 10 operating points before its lock run. The vtune presets still came from the vco bench, 17 to 25 MHz from 16 GHz at tt and fast, so the search took three or four passes. At fast the operating point with the divider free failed first at every start, after about 3 CPU-min. The lock run itself cannot be shortened: at tt the error after the 6 ps step crosses zero only 27 cycles later and overshoots to -0.64 ps at 40, so a run cut to 34 cycles after the step reads 0.87 ps of lock drift against the row's 1 ps.

Fix:
- The operating point is found once, in a run of two time steps that saves every node, and every pass and the loop run start Newton on it through .nodeset. The charge pulse and the reference come after t = 0, so they share that point. From the stored point the operating point took 13 iterations and landed within 25 uV of the first.
- The vtune presets are the values that the passes found at the loop's own step (1.4602, 1.3175 and 1.5567 V), and the first pass from them read 16.00004, 15.99990 and 16.00006 GHz, within the search's 0.2 MHz, so one pass serves.
- Fast tries the divider held first.
- The loop bench counts its whole-IP time points, passes included, and prints the arrangement that the count gives at 15 ms a point. A corner over 108,000 points would need the two-run arrangement, which the bench does not have, so it stops with that message.
- Each bench's time-out is at least three times its wall time in a quiet CI run, and .ci/run prints the wall time of each bench beside it.
