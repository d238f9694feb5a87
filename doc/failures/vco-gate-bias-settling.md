# vco_core: varactor gates settled for nanoseconds after a step of the tank's common mode

The varactor gates were biased through 10 kohm resistors from taps of an 83 kohm string, each tap with 150 fF to ground. A step of the tank's common mode couples onto the gates through the 88 fF capacitors, and the gates then settle through the gate resistors and the taps. This was one cause of the drift of the earlier revised core after the loop bench's start (note "Loop: the revised core with the amplitude trim drifts after start and loses lock at slow").

We measured it with a deck of vco_core alone, run by hand and not kept: both tank nodes driven 100 mV down in 50 ps from vdda - 0.5 V, vtune at 1.25 V, the sum of the eight gate voltages read against its value before the step. The gates dip by 85 mV on average. With the old network 43 % of the dip was left 2 ns after the step at tt (schematic, the revised core with the old gate network, which was not committed).

## Cause

The tap string's Thevenin resistance (about 20 kohm at the lowest tap) and the 150 fF tap capacitors gave a time constant of several nanoseconds, longer than that of the gate resistors and the 88 fF coupling.

## Fix

The string is 4.4 kohm (0.57 mA at tt) with no tap capacitors, and the gate resistors are about 3 kohm. On commit 9d47223 (schematic, same deck) 3.8 %, 6.1 % and 2.0 % of the dip are left after 2 ns at tt, slow and fast. A 100 mV step then leaves about 3 mV on the gates at tt, about 1.3 MHz of tank frequency at the bench's Kvco.

A free-running run of 15 ns of the vco bench's circuit at the lock code and vtune of each corner (tt code 7 at 1.227 V, slow 3 at 1.103 V, fast 12 at 1.300 V, held trim codes), started from the operating point and the bench's kick and run by hand on commit 3e523f1 (schematic), reads its frequency over every nanosecond. After the first 2 ns it moves within 0.7, 0.9 and 0.5 MHz at tt, slow and fast, and vb within 1.1, 2.7 and 1.2 mV. This run starts from the core's own DC values. The loop bench's start from held nodes was not run.

The faster network costs tank loss, which the AC start-up margin run includes. With 4.2 kohm gate resistors the margin at slow and trim code 13 reads 2.036 in place of 1.975 (note "vco_core: start-up margin at slow just under 2 at the held trim code"). For the noise budget, every varactor gate sees its own gate resistor (3.19, 3.55 and 2.86 kohm at tt, slow and fast) in series with its tap, and the taps' Thevenin resistances are 1.07, 0.88 and 0.49 kohm at 0.58, 0.72 and 0.87 of vdda at tt. The top group's resistors go to vdda directly. Each tap is shared by the two gates of its group, so its noise moves both gates together like vtune.
