# vco_core: crest Vbc over 0.4 V at the top trim codes at fast

The first core with the 4-bit tail DAC switched its units into the tail alone, with nMOS switches in the mirror drains, and kept the 225 ohm centre-tap resistor of the old core. `make trim-sweep` on the schematic of commit 0ef05a2 ran every trim code at vdda/2 at band 8 (the fast run was stopped after band 8):

| Corner | Crest Vce at code 0 (V) | Crest Vbc at codes 13, 14, 15 (V) | Base amplitude at codes 13, 14, 15 (V) | Supply at codes 13, 14, 15 (mA) |
| --- | --- | --- | --- | --- |
| tt | 1.535 | 0.211, 0.257, 0.305 | 0.190, 0.198, 0.207 | 3.42, 3.53, 3.64 |
| fast | 1.593 | 0.402, 0.430, 0.480 | 0.247, 0.250, 0.258 | 3.97, 4.03, 4.15 |

At fast the base amplitude stops growing above code 13 while the supply current jumps, because the pair saturates at the crest. The sequencer starts from code 15 and CTRL can force any code, so every code counts against the 0.4 V limit, not only the code that the search settles on.

## Cause

The whole tail current flows through the centre-tap resistor, so its drop followed the trim code, from about 0.34 V at code 0 to 0.68 V at code 15 at tt. The centre tap therefore sat highest at the code with the least amplitude, which sets the largest Vce, and lowest at the code with the most amplitude, which sets the largest Vbc. A larger resistor moves Vbc at code 15 up by twice as much as it moves Vce at code 0 down, so no value met both at fast.

## Fix

Each DAC unit is now steered, by an nMOS switch into the tail while its bit is high and an hv pMOS switch into the centre tap while it is low. The centre-tap resistor carries all 30 units at every code, and it is 170 ohm for a drop of 0.5 V. The mirror units never turn off, so a code change needs no mirror settling either. On commit 9d47223 (schematic, `make trim-sweep`), the largest crest over all 16 codes at band 8 and at the searched band is 1.539 V and 0.310 V at fast and 1.493 V and 0.161 V at tt, each at code 15. The figures of slow and the whole sweep are in the trim sweep record.
