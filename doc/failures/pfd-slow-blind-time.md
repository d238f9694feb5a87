# pfd: reference edges lost at slow from 0.75 ns of offset

The model bench reads the frequency pump through pfd and dzpump at offsets of 0.3 to 0.9 ns either way, with the bias block feeding dzpump and vtune held at vdda/2. At slow (ss, 2.375 V, 1.14 V, 125 C) the charge per cycle no longer follows the offset:

| Offset (ns) | -0.9 | -0.75 | -0.6 | -0.45 | -0.3 | 0.3 | 0.45 | 0.6 | 0.75 | 0.9 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Charge (fC a cycle) | +47.1 | +59.9 | -15.3 | -5.7 | -2.4 | +14.5 | +17.0 | +20.1 | -58.2 | -38.2 |

The charge of single cycles at 0.75 ns of lead runs +14.9, +316, +42.7 and -159 fC, so the pfd changes state from cycle to cycle. Probing up and dn at 0.75 ns showed the cause. UP rises 375 ps after the reference edge and the reset ends 1.05 ns after the fb edge, about 200 ps before the next reference edge, which is then lost. DN leads for a cycle, and the pattern repeats. The blind time that the note "pfd: reset path too slow for a 1 ns offset" cut at tt is back at slow, where the kit flip-flops and the reset path are slower.

With a lead of 0.3 to 0.6 ns the pump gives 14 to 20 fC a cycle, inside what the dead zone should suppress, so neither the dead zone nor the pump current can be fitted at slow. No fix has been tried. The dead zone and the cold start at slow stay open until the pfd keeps its state over the offsets that the frequency loop meets.
