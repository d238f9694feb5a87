# logic: a step inside a long window escapes the summed windows for more than four windows

The first build of the summed windows (commit c934f78) read the free-running counter only at the end of each chained long window and checked the sum there. The offset case of the logic bench steps the model tank by 100 MHz up and then down at 0, 0.25, 0.5 and 0.75 of a window. Every step up was caught within 3.78 windows, but the steps down at 0 and 0.75 of a window took 4.04 and 4.29 windows (8.26 and 8.78 us), so the case failed 2 checks.

Cause: the sum is a whole number of clk_count edges, so it can sit up to one count away from the phase that the tank has gained, depending on where the clk_count edges fall against the window edge. In the bench that place favoured steps up. The sum is then certain to leave ±2 only once the tank has gained 3 counts, which takes 3.75 windows at 0.8 counts a window. A step inside a window reaches that point partway through a later window, and the check at its end can come almost a window later. Even a step on a window edge is caught only by the fourth window's result, about 0.1 us after four windows.

Fix: each chained long window is counted in eighths, and the sum is checked at the end of every eighth against the share of TARGET that has passed, held in eighths of a count, with the same ±2. The worst case is then 3/e + 1/8 windows for e counts a window, 3.875 for 100 MHz. With this change (commit f9ddd2c) all eight steps were caught within 3.78 windows and every case passed.

A copy of the first build that cleared lock when the sum reached ±2, rather than when it left ±2, caught every step within 3.29 windows and passed every case. It would also clear lock on a single long window exactly 2 off, which the start-up rules keep, so it was not taken.

Figures: logic bench, tt defaults, block models, the RTL of commit c934f78 compiled with the bench of commit 9e96d2f (case offset alone, failures 2), the copy on the same bench (every case, failures 0, cases 12), and the RTL of commit f9ddd2c in `signoff sim signoff/txpll.toml logic` on commit 9e96d2f (failures 0, cases 12). The bench of commit 6c07f8d, which first found the misses, timed each loss after its register reads and printed 4.06 and 4.31 windows.
