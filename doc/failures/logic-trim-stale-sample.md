# Logic bench: trim moves reported in lock after a reset

The first logic bench run with the TRIM state asserted at every clk_logic cycle that trim does not change while ss_en is high, by comparing trim and ss_en with their values at the previous falling edge. The check sat inside the bench's `if (rst_n)` block, so neither value was updated while a case held rst_n low. Each case after the first then opened with a miss such as "trim moved from 5 to 15 with ss_en high", because the stored values were those of the previous case's lock. All nine cases otherwise passed, and every trim ended on its expected code.

The sequence testbench showed a second form of the same fault. There the check also compared falling-edge samples, and in its loss-of-reference step clk_logic stops with ss_en high in lock. When the reference returned, the first falling edge came after the rising edge on which RESET loads 15, so one miss was reported, although ss_en had been low since ref_lost reset the sequencer.

Cause: the check compared samples taken a whole cycle apart, across reset and a stopped clock, and not the values on each side of the edge that moved trim. The design was not at fault.

Fix: both testbenches now read trim and ss_en at each rising edge of clk_logic, ahead of the design's flip-flops, and at the next falling edge require ss_en low before and after any edge that moved trim. With the fix all nine cases passed. A copy of the sequencer that toggled trim at every window in LOCKED was reported at once, by both testbenches.

Figures: logic bench, all cases, tt defaults with the provisional amplitude fit (model), on the working tree over commit 59d9ff6 that became commit 6e4b3e1, with failures 8 and cases 9. Sequence testbench on the working tree that became commit b94f10d, with one rule violation.
