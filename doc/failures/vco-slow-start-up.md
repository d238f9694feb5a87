# vco_core: tail under twice its critical current at the slow corner (open)

The vco bench now starts every code and vtune point from a kick of 0.4 fC, about 1 mV across the tank. The post-processing rejects a point whose tank amplitude still changes by more than 1 %, or its frequency by more than 5 MHz, between the last two 0.25 ns windows of the run. A run ends once it has settled, and at 3 ns at the latest. The bench also finds the start-up margin of code 15, the lowest band with the highest tank loss, by AC: the tank conductance at resonance with the full tail, half of it and 2 % of it gives the tail current at which the conductance crosses zero, the critical current.

The pair's negative conductance saturates with the tail current, because the base drive comes through the coupling capacitor and the diffusion capacitance grows with the current. A first version of the bench took the loss from the full and the half tail alone and read 2.7 at tt; the run at 2 % shows the loss to be about twice as large.

Figures of the vco bench (signoff sim, schematic, tt on commit 4888f66, slow and fast on f728dbe):

| Corner | Tail over critical, code 15 at 0.5 V | at 2.0 V | Points not settled in 3 ns |
| --- | --- | --- | --- |
| tt | 2.32 | 2.45 | 0 of 34 |
| slow | 1.11 | 1.19 | 31 of 34 |
| fast | 3.75 | 3.98 | 0 of 34 |

At slow the core draws 1.94 mA at the operating point against 2.25 mA at tt, the transconductance per unit of current is lower at 125 °C, and the switched bank adds loss at code 15 (3.4 mS at the cut tail against 2.9 mS at tt). Code 15 at 0.5 V grows from 0.56 mV a side to 1.2 mV in 3 ns. Two 8 ns runs of the slow lock point (code 2 at 1.0 V and code 3 at 1.5 V) settle after about 3.5 ns, at 0.210 and 0.217 V a side and 16.038 and 16.033 GHz. Codes 5 to 15 were still growing at 3 ns. The bank rows at slow therefore fail, because the post-processing gives no figures for a run whose points do not settle.

The tail can't simply be raised, because the fast corner already reaches a crest Vce of 1.574 V against the 1.6 V of npn13G2, and because the negative conductance grows only slowly with more current. The plan's remedy is the digital amplitude trim: a peak comparator on the base nodes and a 3-bit tail DAC set during BIAS, which gives the slow corner more tail than the fast one. A lower bank loss at code 15 (wider or lower-threshold bank switches) and a larger coupling capacitor would help as well. None of these is built, and the trim changes the ports of vco_core and of the IP's top level.
