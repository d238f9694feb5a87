# gmpump: input pair in triode

The first transconductor used an 8/1 um pMOS pair at 10 uA into 2/2 um nMOS diodes. The diodes sat at 1.06 V while the pair sources were at 1.22 V, so the pair ran in triode with 0.17 V across it. Its 2/gm term reached about 77 kOhm against 94 kOhm of degeneration, and gm was 11.7 uS instead of 19 uS. A gm set mostly by the pair would not track R1 of the filter.

The pair is now 16/0.5 um at 20 uA, and the nMOS mirrors are 32/2 um, which brings their Vgs down to about 0.71 V. At tt 2/gm of the pair is now about 10 % of the degeneration.
