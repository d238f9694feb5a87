# logic: a target just beyond the bank cycles between FLL and LOCKED

The first sequencer (commit 05f9cb4) followed the start-up rules word for word. A long window more than 2 counts off in LOCKED sent it back to FLL, and only two missed short windows stepped the code. In the sequence testbench (make logic-unit, counter model with the bank at 17.44 to 14.30 GHz and 270 MHz of varactor reach) a TARGET of 144 counts (18.0 GHz) never reached FAIL. The search ended on code 0, whose tank tunes up to 17.71 GHz. Every short window then read 36 counts against 36, so the FLL handed over each time, and every confirming long window read 141 or 142 against 144. The sequencer went round FLL, HANDOVER and LOCKED once every 3.7 us for as long as the run lasted, with neither lock nor fail asserted.

A short window resolves 500 MHz a count, so it accepts a tank that the long window can still reject by 250 MHz or more. Such a target never produces the two short misses that lead to a code step, and so it never leads to FAIL.

The sequencer now counts a handover that ends without lock, with the long window not within 1 of the target, as a failed attempt at that code. A second failed attempt moves the code one step towards the target (lower for a slow count) through a vtune hold in BAND, exactly as two missed short windows do, and a step that would leave 0 to 15 raises FAIL. Once lock has been confirmed, a long window more than 2 off still sets lol and returns to FLL as before. With this change (commit d7fe89a) the same case reached FAIL on code 0 after 16.5 us, and the normal start still locked in 12.81 us.
