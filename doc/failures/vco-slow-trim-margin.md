# vco_core: start-up margin at slow just under 2 at the held trim code

The vco bench at slow on commit 5e03d52 (schematic of 9d47223, signoff sim) met the bank rows (13.967 and 16.813 GHz, overlap 176 MHz) at the trim code that the sequencer holds there, 13, but the tail is only 1.975 times its critical current at code 15 and vtune 0.5 V, and 2.06 times at 2.0 V. tt gives 2.88 at code 8 and fast 3.94 at code 4.

## Cause

The held code is set by the amplitude, not by the margin. To first order the tank amplitude is proportional to the tail current and to the tank's parallel resistance at the lock band, so the held tail current goes as 1/Rp at the lock band, while the critical current at code 15 goes as 1/Rp at code 15. The margin at the held code is therefore about the ratio of the two resistances times the pair's gain per unit of current. At slow the lock band is 3, where the tank is 15 % more efficient than at band 8, and at 125 °C the pair's gm per unit of current is a quarter lower than at tt, so the tail needed for 0.15 V a side is 28 units against a critical current of 14.2 units.

A change that lowers the loss of every band raises the amplitude at the lock band as well and only moves the held code. AC runs of the margin alone at slow with trim code 13, by hand on variants of the 9d47223 netlist (not kept), show which changes act on code 15 at all, before any new trim:

| Variant | Margin at 0.5 V, 2.0 V | Code 0 resonance at 2.0 V (GHz) |
| --- | --- | --- |
| as built | 1.975, 2.062 | 16.53 |
| bank switches 216 um a unit | 2.033, 2.122 | 16.01 |
| bank switches 270 um a unit | 2.067, 2.161 | 15.68 |
| varactor gate resistors 4.2 kohm | 2.036, 2.132 | |
| coupling capacitors 120 fF | 2.183, 2.273 | |
| base bias resistors 8 kohm | 1.963, 2.054 | |
| pair Nx 3, Nx 5 | 1.980, 1.919 at 0.5 V | |
| varactor with four fingers | 1.980, 2.038 | |

Only the wider bank switches act on code 15 alone, and their off capacitance pulls the top band at slow under 16.4 GHz (the bench reads 16.81 GHz with 162 um). The coupling capacitor and the gate resistors raise the amplitude at the lock band as much as they lower the critical current, so the held code falls by about the same ratio. A 3 ns transient at band 3, code 13 and vdda/2, by hand on the same variants, gave 0.157 V a side with the 4.2 kohm gate resistors against 0.149 V as built, so that change would hold code 12 and lower the margin.

## Status

Open. The start-up margin row at slow misses by 1.3 %. Codes under 13 are never held at slow, and the sequencer starts from code 15, where the margin is 2.11 by the same critical current. Ways forward are a bank switch with less off capacitance for its on-resistance, or a bank centred so that slow locks on a band with more capacitance.

With peakdet on the base nodes (about 7 fF and a resistive load a side, and 2 fF more of base wiring) the amplitude fell by about 5 % at every corner, the bank by 70 to 90 MHz, and the sequencer now holds code 15 at slow, the top of the DAC. The vco bench at slow on the sources of c42bf02 gives 1.972 at code 15 and 0.5 V, so the margin still misses 2 by 1.4 %, and the slow corner has no trim code left above the one it holds. The figure is printed by the vco bench at every corner and is not a row.
