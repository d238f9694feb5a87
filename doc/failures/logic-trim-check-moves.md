# Logic: the trim check ran out of moves at slow

With the coil at temperature and the PTAT tail, the model bench at slow (signoff sim on 75bbea5, schematic) failed its logic run: the sequencer held trim 12 in lock where the logic bench expected 11, the largest code under peakdet's trip at band 2.

## Cause

The search at band 8 ended on 15, and the check after BAND walks one unit at a time at the band of lock, but stopped after its bound of three moves. At slow the amplitude at band 2 is about 17 % above that at band 8 for the same code (the fit gave -0.028 a band code), and one unit moves it by 4 to 5 %, so the check needed four moves. The trim sweep read the same gap at vdda/2, codes 13 and 9 at band 8 and band 2.

## Fix

TRIM_MOVES is 6, which covers the band slope of the slow fit from band 8 to either end of the bank. A check takes 128 to 896 ns. The sequence and logic testbenches pass with the new bound (`make logic-unit`, `make logic-bench`), and the model bench at slow holds 11 on e0f145c.
