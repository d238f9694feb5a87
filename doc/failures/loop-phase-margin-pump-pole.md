# Loop: phase margin short at every corner

The model bench at commit 06f9b9b measured every loop gain at its corner and gave a phase margin of 54.3 degrees at tt, 51.8 at slow and 53.5 at fast, against the specification's 55. The filter had the plan's values (R1 4 kOhm, C1 30 pF, C2 1.8 pF, zero near 1.3 MHz, pole near 23 MHz). The pump's charge settles by a ratio of 0.57 to 0.66 a cycle, a pole at 33 to 44 MHz that the plan did not count, and it takes about 7 degrees at a 4.5 MHz crossover. No loop gain raised the margin above 54.4 degrees at tt with that filter, so the amplitude trim can't mend it.

Fix: C1 is 45 pF (six MIM units of 70.5 um in place of four), which moves the zero to about 0.9 MHz at every corner. With the gains measured at 06f9b9b the loop model gives 59.5, 59.8 and 58.7 degrees at tt, slow and fast, and a bandwidth 0.2 to 0.3 MHz lower (7.58, 3.06 and 9.51 MHz). Its step response from 6 ps spans 0.22, 0.73 and 0.04 ps over the last ten of 50 cycles, against 0.24, 0.82 and 0.04 ps with 30 pF, so the lower zero costs the lock row nothing. Halving C2 instead gave 57.7, 54.1 and 56.8 degrees and a larger ripple on vtune. The filter is one design for every corner. The MIM area grows from about 21,000 to 31,000 um2.
