# Oscillator tail reference

The tail of vco_core is 18 fixed units and a DAC of 1, 2, 4 and 8 units set by trim[3:0], every unit a copy of ib_vco. ib_vco comes from a PTAT core in bias: QP1 with one emitter and QP2 with eight, held at equal currents by the pMOS mirror MQ1 and MQ2, so that VT ln 8 lies across RP (about 2.2 kohm) at 25 uA. MO0 copies four of these into ib_vco. A current of about 0.6 uA from the main reference (MQS) keeps the core from resting at zero current, so it starts whenever the main reference does.

| Corner | ib_vco (uA) | Unit over tt | vb below vdda (V) |
| --- | --- | --- | --- |
| tt, 27 °C | 99.8 | 1.00 | 0.949 |
| slow, 125 °C | 119.6 | 1.20 | 0.978 |
| fast, -40 °C | 85.8 | 0.86 | 0.903 |
| ss, 2.375 V, -40 °C | 70.8 | 0.71 | 0.810 |
| ff, 2.375 V, 125 °C | 145.7 | 1.46 | 0.979 |

These figures come from the bias block bench (`sh benches/blocks/run.sh bias CORNER`, schematic, on the sources of 05a6a01).

## Why the tail rises with temperature

The coil's windings carry the metal's TC1 of 3.53e-3/K, so the coil's Q at 16 GHz is 10.0 at 27 °C, 7.6 at 125 °C and 12.8 at -40 °C (the coil model, and the vco bench's own AC run of the coil). The tail current that holds a given amplitude goes roughly as the tank's loss. A PTAT current rises by 1/T, 3.3e-3/K at 27 °C, and rppd's own TC1 of 170 ppm/K takes little of that away, so the unit follows the coil's loss to within about a tenth over the whole range. The ratio of RP in the core to the resistors it feeds does not enter, and the unit spreads by rppd's ±10 % over process.

Two ways were open: a fifth DAC bit on the old flat reference, or a tail reference that rises with temperature. The PTAT reference was chosen for these reasons:

- The sequencer trims the amplitude once, at start-up. With a flat tail, a part trimmed cold and then heated to 125 °C would lose about a quarter of its amplitude, and the sampler's gain with it. With the PTAT unit, the held code keeps its amplitude over a change of temperature to first order. This was reasoned from the two temperature coefficients and was not simulated as a temperature sweep.
- The 4-bit DAC, the TRIM, CTRL and STATUS fields, the real-number models and the logic bench's trim cases all stay as they were.
- With a flat unit, the current at the top codes would be the same at -40 °C as at 125 °C, while the coil's loss at -40 °C is about 43 % lower, and the crest Vce at fast is already the tightest figure of the pair.

The range that is left to the DAC covers process and supply. The fixed part went from 15 to 18 units, so that code 15 (33 units) gives a start-up margin above 2 at slow, and code 0 still lies under what fast needs.

## Base bias

The centre-tap resistor carries all 33 units at every code, so its drop now follows the PTAT unit. With vb = vdda - 0.95 V from the Vgs replica, whose drop falls with temperature, the centre tap and vb moved apart at fast and together at slow: the trim sweep read a crest Vce of 1.619 V at fast and a crest Vbc of 0.331 V at slow, both at code 15 (failure note "vco_core: crest Vce over 1.6 V at fast with the PTAT tail"). A quarter of the replica's drop is now a PTAT current (MQ3 to MQ5 in bias), which keeps vb 0.95 V below vdda at tt and moves it with the centre tap elsewhere.

## Range held

The codes below are those that the model bench's logic run holds, with the vco bench's figures at them (CI run of 26d27a0, schematic, iqdiv extracted). The trim sweep (note "Amplitude trim sweep") has every code at every corner.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Coil Q at 16 GHz | 10.01 | 7.62 | 12.75 |
| Band of lock and trim code held | 7, 6 | 2, 11 | 12, 4 |
| Codes above the held one | 9 | 4 | 11 |
| Base amplitude a side at the lock band, held code (V) | 0.149 | 0.157 | 0.150 |
| peakdet trip (V) | 0.156 | 0.158 | 0.154 |
| Tail over its critical current at trim code 15 and band code 15 | 3.51 | 2.13 | 5.57 |
| Largest crest Vce, Vbc at the held code and one either side (V) | 1.413, 0.137 | 1.350, 0.166 | 1.481, 0.127 |
| Largest crest Vce, Vbc over all 16 codes (V, `make trim-sweep` on 1dcfe69) | 1.477, 0.272 | 1.343, 0.222 | 1.563, 0.349 |

At slow the model bench's logic run holds 11 of 15, and the trim sweep's own search at vdda/2 holds 9, so at least four codes stay in reserve. At fast code 0 lies about 19 % under the trip at the band of lock. Every code of every corner stays under the 1.6 V and 0.4 V crest limits of npn13G2.
