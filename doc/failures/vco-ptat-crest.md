# vco_core: crest Vce over 1.6 V at fast with the PTAT tail

With the PTAT tail reference every unit is 86 uA at fast (-40 °C) and 120 uA at slow (125 °C), where the old reference gave 111 and 87 uA. The centre-tap resistor carries all 33 units at every code, so its drop now follows temperature: it is smallest at fast and largest at slow, while vb = vdda - 0.95 V from the Vgs replica moved the other way (0.96 V of drop at fast, 0.885 V at slow).

Two attempts, both on the schematic with the coil at temperature:

| Attempt | Run | Fast, largest crest Vce (V) | Slow, largest crest Vbc (V) |
| --- | --- | --- | --- |
| Centre tap 150 ohm, for 0.5 V at 3.3 mA | vco bench, signoff sim on 6ba40bf | 1.567 at the held code and one either side | 0.218 |
| Centre tap back at 170 ohm | `make trim-sweep` on 582cbae, every trim code | 1.619 at code 15, band 8 | 0.331 at code 15, band 2 |

The sequencer starts from code 15 and CTRL can force any code, so every code counts against the 1.6 V limit.

## Cause

The crest Vce at fast and the crest Vbc at slow both sit near their limits, and a change of the centre-tap resistor moves one up as it moves the other down. Lowering the current at fast does not help, because the drop falls with it as fast as the amplitude does. What sets the balance is where vb lies against the centre tap, and with a PTAT drop at the centre tap and a CTAT drop at vb, vb sat too low at fast and too high at slow.

## Fix

A quarter of the drop across the replica resistor R2 in bias is now a PTAT current (MQ3 to MQ5), and R2 is shortened so that the drop stays 0.95 V at tt. The drop is 0.90 V at fast and 0.98 V at slow (bias block bench). The trim sweep on 05a6a01 gives the largest crest over all 16 codes as 1.563 V and 0.349 V at fast, 1.343 V and 0.222 V at slow and 1.477 V and 0.272 V at tt.
