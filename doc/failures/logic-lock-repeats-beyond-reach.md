# logic: a target just beyond the bank's reach is locked and lost again without end

The reach case of the logic bench moves the reference until 32 times it lies 30 MHz above what code 0 reaches inside the pump compliance (17.537 against 17.507 GHz). The tank then sits at the compliance 0.245 counts a window short, a long window reads 127 or 128 against 128, and lock is confirmed on the first one. The summed windows cleared it 19.15 us later, within their bound of 23.2 us, which is what the case asks. On a copy of the bench that watches the start for 100 us instead of 25 us, the sequencer locked four times on code 0, each lock held for 19.1 to 19.9 us, and it was in FLL at 101.5 us with lol set and fail never raised.

Cause: a failed attempt at a code is counted only until lock is first confirmed there. A loss by the summed windows comes after the confirmation, so the sequencer returns to FLL without counting it against the code, and FLL hands over at the same code again. The architecture (Start-up and logic) states that a target just beyond the bank ends in FAIL, which holds only for a tank that the long window rejects, more than 1 count off.

Fix: a loss of lock is now a failed attempt at the code unless lock had passed 16 long windows (32.8 us) there before it, whether the sum or a single window more than 2 off cleared it. Confirmation no longer clears the count of failed attempts, and only such a hold does. Two failed attempts at a code step it towards the target, in the direction of the sum or of the window that cleared lock, so the reach case now steps out of code 0 on its second loss and ends in FAIL. A loss after a longer hold, as from a supply step, relocks at the same code as before. The counter of windows in lock (5 bits, saturating at 16) adds 5 flip-flops.

In the reach case the first lock came 12.52 us after reset release and was cleared 19.15 us later, the second came 3.42 us after that loss and was cleared after 19.85 us, and FAIL was entered 54.94 us (30,108 reference cycles) after reset release, against the case's watch of 41,000 cycles. The offset case stepped the tank about 2 us after each relock, so with the new rule its second loss after such a short hold stepped the code off 6, to 5 and then 4 (5 checks failed). The case now holds every lock for 17 long windows before the next step, and every relock came on code 6 with fail low.

Figures: logic bench, tt defaults, block models. The finding came from case reach on commit 9e96d2f and from the copy of its bench with the longer watch on the same RTL. The offset misses came from the RTL of commit 4ef4975 with the bench of commit cd9dd5b (case offset alone). The figures of the fix come from `signoff sim signoff/txpll.toml logic` on commit 3553280, whose RTL is that of 4ef4975 (failures 0, cases 12). The model bench at tt (`signoff sim signoff/txpll.toml model --corner tt` on 4ef4975) gave a cold start of 13.559 us, as before the fix.
