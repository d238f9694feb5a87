# logic: a target just beyond the bank's reach is locked and lost again without end

The reach case of the logic bench moves the reference until 32 times it lies 30 MHz above what code 0 reaches inside the pump compliance (17.537 against 17.507 GHz). The tank then sits at the compliance 0.245 counts a window short, a long window reads 127 or 128 against 128, and lock is confirmed on the first one. The summed windows cleared it 19.15 us later, within their bound of 23.2 us, which is what the case asks. On a copy of the bench that watches the start for 100 us instead of 25 us, the sequencer locked four times on code 0, each lock held for 19.1 to 19.9 us, and it was in FLL at 101.5 us with lol set and fail never raised.

Cause: a failed attempt at a code is counted only until lock is first confirmed there. A loss by the summed windows comes after the confirmation, so the sequencer returns to FLL without counting it against the code, and FLL hands over at the same code again. The architecture (Start-up and logic) states that a target just beyond the bank ends in FAIL, which holds only for a tank that the long window rejects, more than 1 count off.

Fix: open. Counting a loss by the summed windows as a failed attempt at the code would end this case in FAIL, but a genuine loss of lock, such as a supply step, would then also step the code, so it is a change of the start-up rules and was not made.

Figures: logic bench, case reach, tt defaults, block models, commit 9e96d2f, and the copy of its bench with the longer watch on the same RTL.
