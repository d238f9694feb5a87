# gmpump: mirrors collapsed while ss_en was low

The first gmpump switched off its tail bias through a series nMOS and clamped dp, dn and pm to the rails while ss_en was low. When ss_en rose, the nMOS sink mirror came up long before the pMOS source mirror, which takes its current through a second mirror and a 64u x 2u diode, so the pump sank from vtune until pm had settled. The hold testbench (benches/hold.sp, run by hand at tt on the gmpump of 29372eb, schematic) showed vtune 2.5 mV up at 30 ns and then 78.0 mV down at 51 ns, where ss_en rose at 10 ns. That is about 2.5 pC on the loop filter. With the tail off, mid_p and mid_n were also left on a degeneration half and an off window switch behind a floating source node, which is where the whole-IP operating point at fast had reported NaN.

The tail bias, the input pair and every mirror now run whenever the bias current is there. ss_en enters only the NAND that closes the window switch, so with ss_en low the pump idles exactly as it does between windows in lock, and the source nodes behind the degeneration are always held by the running tail and pair.

Hold testbench, signoff sim on e2117cd, schematic:

| Figure | tt | slow | fast |
|---|---|---|---|
| enable_step_mv, first gmpump (by hand) | 78.0 | | |
| enable_step_mv | 0.38 | 0.86 | 0.71 |

The transconductance and the charge per window were measured with the gmpump block bench by hand, before (29372eb) and after (e2117cd), schematic. q_signal is the charge per 1 ns window at 0.1 V held. The gm at 0.5 V is unchanged. At 1.25 V the first pump read up to 1.7 % higher, from the channel-length modulation that the cascoded output mirrors now remove (gmpump-output-offset.md). q_signal is 3 to 5 % lower. In normal operation, with the pump driven by the sampler, the detector bench by hand at tt gives Kss = 4.48 uA/rad against 4.53 uA/rad before (slow 2.74, fast 5.30 uA/rad after).

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| gm at vtune 0.5 V (uS) | 24.16 | 24.18 | 20.61 | 20.69 | 27.70 | 27.63 |
| gm at vtune 1.25 V (uS) | 24.51 | 24.22 | 20.87 | 20.73 | 28.15 | 27.69 |
| q_signal (fC) | 2.75 | 2.66 | 2.22 | 2.11 | 3.24 | 3.14 |

The whole-IP operating point (benches/top.sp, a 50 ps transient by hand with the tank, base and lsup outputs held, ss_en high) still fails at slow (vtune 1.318 and 1.487 V) and at fast (1.344 and 1.36 V). In each case ngspice names the oscillator pair (xvco.xqa) after "The temperature limiting function received NaN". The first gmpump failed in the same way at slow 1.318 V with ss_en high and at fast 1.344 V with ss_en high and low, so the gmpump was not the only cause. The same run converges at tt from 1.358 V.
