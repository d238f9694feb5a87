# gmpump: idle output current from its mirrors

Once the mirrors ran with ss_en low, the pump's own idle offset became the largest current into vtune. The sink mirror has its drain at vtune and its diode near 0.7 V, and the source path passes through a second nMOS mirror whose drain sits at pm, about vdda - 0.8 V. Channel-length modulation therefore left the pump sourcing current into vtune whenever the window was shut. The gmpump block bench by hand (schematic) gave these zero-input currents at vtune 1.25 V:

| Corner | tt | slow | fast |
|---|---|---|---|
| first gmpump, 29372eb (uA) | 0.379 | 0.247 | 0.580 |
| cascoded mirrors, e2117cd and 7268836 (uA) | 0.041 | 0.037 | 0.056 |

A copy of the hold testbench with a 0 V ammeter in each pump's output, run by hand at fast with the mirrors running but not yet cascoded, measured 0.47 uA from the gmpump and a vtune drift of 1.76 mV over 100 ns with fll_en low. That is above the 1 mV that the hold figure allows.

Every mirror of the pump now has a cascode, and each diode is a wide-swing diode with its gate at the top of its cascode, so each mirror and its diode see the same drain voltage whatever vtune is. The nMOS cascodes take their gate from a half-width diode over 25 kOhm of rppd fed by one tail unit (10 uA), which puts the nMOS mirrors near 0.25 V. The pMOS cascodes take theirs from a half-width diode under 20 kOhm fed by one ibias unit, so that 2.0 V out stays in compliance at 2.375 V. The gm over the vtune window is now flat within 0.6 % at every corner (24.18 to 24.22 uS at tt, 20.61 to 20.73 uS at slow).
