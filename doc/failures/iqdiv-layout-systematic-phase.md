# iqdiv layout: systematic I/Q error of the first draw

The schematic's I and Q halves are identical, and the iq bench gave 0.006° at tt without mismatch. The first extracted layout (commit 2272fdf, channel tracks of three to five columns) gave 0.885° at the serializer's clock pins at tt, and the 20-sample run of row iq_phase reached 4.28° (sample 5), over the 4° limit. Magic's capacitances showed two causes.

- The four cross-coupling tracks ran over different spans, so i_p and i_n coupled over five columns (6.31 fF) where q_n and q_p coupled over four (5.49 fF). With the Miller factor of a differential pair the I latch saw about 1 fF more than the Q latch.
- i_n and q_n lay on adjacent tracks over four columns (3.2 fF). A coupling between I and Q raises the amplitude of one latch and lowers the other's, because Q lags I where I lags minus Q, and the limiting latches turn that into a delay.

First fix (not the end state): every track spans all eight columns, and every M4 riser and tracking-base drop runs to the bottom of the channel. The p and n couplings became 7.95 and 7.91 fF and the effective loads 27.51 and 27.39 fF, but i_n and q_n then coupled over the whole width (5.64 fF), and the systematic error was still 0.71° (worst sample 4.15°).

Fix: a vss track between the I pair and the Q pair, tied to the edge straps at both ends. Every I to Q coupling is now 0.15 to 0.19 fF, and the iq bench gives 0.098° at tt without mismatch and 3.87° worst over the 20 samples (sample 7), within the row.

Tried and not kept: the buffers' input pair as Nx = 2, as Nx = 4, and as two Nx = 1 devices a side gave 3.77°, 4.39° and 3.88° worst over the same run at tt. The kit's npn mismatch scales each instance's emitter area with one random factor, so a larger Nx does not average it, and the buffer's pair is not the dominant term. The buffer stays as it was.
