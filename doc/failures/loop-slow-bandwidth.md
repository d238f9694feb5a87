# Loop: closed-loop bandwidth short at slow

The model bench measures every loop gain at its corner. At slow the loop is much weaker than at tt, and the closed-loop -3 dB point falls under the specification's 5.6 MHz. The factors move together: the base amplitude falls by 25 % against tt, the sampler slope A_s by 41 %, so Kss by 48 %, and Kvco at the lock code by 27 %. A gain about 1.75 times higher would be needed at slow, while fast already sits at 9.7 MHz against the 10.4 MHz limit, so no change of a gain common to every corner can meet the row.

We have tried three things so far:

- The plan's loop (R1 4 kOhm, C1 30 pF, C2 1.8 pF, gm set by an rppd ratio to R1). Model bench at commit 06f9b9b: 7.78 MHz at tt, 3.32 MHz at slow, 9.74 MHz at fast.
- C1 at 45 pF, for the phase margin (failure note on the phase margin). The loop model with the gains of 06f9b9b gives 7.58, 3.06 and 9.51 MHz, so the slow bandwidth drops a little further.
- The digital amplitude trim of the plan, simulated on the schematics but not merged: a tail of 19 fixed units and a 3-bit DAC of 2, 4 and 8 units (1.9 to 3.3 mA), a peak detector on the base nodes with its trip from an rppd ratio, and a sequencer step in BIAS that lowers the code from 7 until the detector trips. It cut the amplitude spread from -28 % and +24 % to -9 % and +5 % about tt (tail bench by hand). The trip did not track, though (0.145 V at tt, 0.167 V at slow, 0.130 V at fast), so slow stayed at code 7 with 0.156 V a side and fast ran down to code 0. With code 7 at slow the tank ran 42 MHz lower at the same vtune, so the loop needed 1.64 V for 16 GHz, where Kvco is lower again, and 20 of the 34 points of the vco bench were still growing by more than 1 % at 3 ns. The trim therefore was not put into the design, and its effect on the slow bandwidth was not measured by the model bench.

Even with the amplitude brought back to its tt value, Kss at slow would stay about 20 % low through the sampler alone and Kvco 27 % low, which puts the slow bandwidth near 4.5 MHz by the loop model. The row stays open at slow. The next step is a trim that also sets the pump's gm from the measured amplitude, or a sampler whose gain does not fall with temperature.

A fourth attempt took the trim into a revised core (failure note on the revised core's drift). The model bench gave 8.85, 6.95 and 9.43 MHz at tt, slow and fast with the filter unchanged, so that design meets the row at every corner, but the loop bench did not hold lock on it at tt and slow, and it is not in the IP. The row stays open at slow with 3.77 MHz on the design as it stands.
