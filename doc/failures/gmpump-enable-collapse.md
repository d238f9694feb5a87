# gmpump: mirrors collapsed while ss_en was low

The first gmpump switched off its tail bias through a series nMOS and clamped dp, dn and pm to the rails while ss_en was low. When ss_en rose, the nMOS sink mirror came up long before the pMOS source mirror, which takes its current through a second mirror and a 64u x 2u diode, so the pump sank from vtune until pm had settled. The hold testbench (benches/hold.sp, run by hand at tt on the gmpump of 29372eb, schematic) showed vtune 2.5 mV up at 30 ns and then 78.0 mV down at 51 ns, where ss_en rose at 10 ns. That is about 2.5 pC on the loop filter. With the tail off, mid_p and mid_n were also left on a degeneration half and an off window switch behind a floating source node, which is where the whole-IP operating point at fast had reported NaN.

The tail bias, the input pair and every mirror now run whenever the bias current is there. ss_en enters only the NAND that closes the window switch, so with ss_en low the pump idles exactly as it does between windows in lock. Two weak nMOS switches (0.5u x 2u, gate en_b) hold each degeneration midpoint on its source node while the window is shut, so every node of the pump has an on device or a running current source behind it. They turn off while en_b is still a threshold above the source nodes, before the window switch conducts.

Hold testbench, signoff sim on 7268836, schematic:

| Figure | tt | slow | fast |
|---|---|---|---|
| enable_step_mv, first gmpump (by hand) | 78.0 | | |
| enable_step_mv | 0.56 | 0.83 | 0.82 |

The transconductance and the charge per window were measured with the gmpump block bench by hand, before (29372eb) and after (7268836), schematic. q_signal is the charge per 1 ns window at 0.1 V held. The gm at 0.5 V is unchanged. At 1.25 V the first pump read up to 1.7 % higher, from the channel-length modulation that the cascoded output mirrors now remove (gmpump-output-offset.md).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| gm at vtune 0.5 V (uS) | 24.16 | 24.18 | 20.61 | 20.69 | 27.70 | 27.63 |
| gm at vtune 1.25 V (uS) | 24.51 | 24.22 | 20.87 | 20.73 | 28.15 | 27.69 |
| q_signal (fC) | 2.75 | 2.82 | 2.22 | 2.21 | 3.24 | 3.33 |
| Kss, detector bench (uA/rad) | 4.53 | 4.59 | | 2.82 | | 5.39 |

Without the midpoint switches (e2117cd), the cascoded pump gave q_signal of 2.66, 2.11 and 3.14 fC and Kss of 4.48 uA/rad at tt, so the switches move the window charge by 3 to 6 %.

The whole-IP operating point (benches/top.sp, a 50 ps transient by hand with the tank, base and lsup outputs held, ss_en high) was run at each stage. Where it failed, ngspice named the oscillator pair (xvco.xqa) after "The temperature limiting function received NaN".

| gmpump | tt | slow | fast |
|---|---|---|---|
| first, 29372eb | | fails at 1.318 V | fails at 1.344 V, also with ss_en low |
| mirrors on, cascoded, e2117cd | converges at 1.358 V | fails at 1.318 and 1.487 V | fails at 1.344 and 1.36 V |
| midpoint switches, 7268836 | converges at 1.31, 1.34, 1.358, 1.361, 1.38 and 1.41 V | converges at 1.487 V, fails at 1.318 V | fails at 1.344 and 1.36 V, also with ss_en low |

The gmpump is therefore not the only cause, and the operating point at fast still needs a start that does not rely on Newton.
