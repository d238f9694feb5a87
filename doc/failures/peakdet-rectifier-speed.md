# peakdet: trip low at fasthot with a slow rectifier

The first reference for the trip took a pMOS copy of a Vbe/R current and passed it through a resistor from the replica emitter up to the comparator input, so the replica carried the difference of its nMOS sink and that copy. The rectifier ran at 4.5 uA (two npn13G2 of one emitter). The trip offset was 0.22 of Vbe.

An amplitude sweep at 16 GHz, 6 ns a point, read the detector output (hold node minus replica) at 0.155 V a side. The netlist was written by hand in the worktree and not committed, with the bias block of commit 0dc4bc7 (schematic).

| Corner | Detector output (mV) | Vbe of the reference (V) | Loss removed by a 2 GHz drive (mV) |
| --- | --- | --- | --- |
| tt | 86.6 | 0.714 | 0.8 |
| slow | 68.3 | 0.589 | 3.3 |
| fast | 99.4 | 0.796 | |
| slowcold | 97.5 | 0.803 | |
| fasthot | 71.0 | 0.575 | 1.4 |

The detector loss depends on temperature much as Vbe does, so an offset that is a fixed fraction of Vbe cancels it to first order. A fit of the offset to a Vbe and a VT term still left fasthot 3.2 % low and slowcold 1.8 % high. Half of that came from the speed of the rectifier at 16 GHz, which the hbt corner moves (the 2 GHz column), and the other half from the Vbe of the reference, which moves the other way between slow and fasthot.

The rectifier now runs at 17.7 uA, four times the density, and the offset resistor carries the rectifier current itself between the hold node and the comparator input. The replica has a copy of its own from the same nMOS diode, so no current is a difference of two mirrors. The sweep then put the zero of the comparator input at 0.1574, 0.1565, 0.1571, 0.1573 and 0.1547 V at tt, slow, fast, slowcold and fasthot before the offset was trimmed.
