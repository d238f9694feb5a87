# iqdiv layout: systematic I/Q error of the first draw

The schematic's I and Q halves are identical, and the iq bench gave 0.006° at tt without mismatch. The first extracted layout (commit 2272fdf, channel tracks of three to five columns) gave 0.885° at the serializer's clock pins at tt, and the 20-sample run of row iq_phase reached 4.28° (sample 5), over the 4° limit. Magic's capacitances showed two causes.

- The four cross-coupling tracks ran over different spans, so i_p and i_n coupled over five columns (6.31 fF) where q_n and q_p coupled over four (5.49 fF). With the Miller factor of a differential pair the I latch saw about 1 fF more than the Q latch.
- i_n and q_n lay on adjacent tracks over four columns (3.2 fF). A coupling between I and Q raises the amplitude of one latch and lowers the other's, because Q lags I where I lags minus Q, and the limiting latches turn that into a delay.

First fix (not the end state): every track spans all eight columns, and every M4 riser and tracking-base drop runs to the bottom of the channel. The p and n couplings became 7.95 and 7.91 fF and the effective loads 27.51 and 27.39 fF, but i_n and q_n then coupled over the whole width (5.64 fF), and the systematic error was still 0.71° (worst sample 4.15°).

Fix: a vss track between the I pair and the Q pair, tied to the edge straps at both ends. Every I to Q coupling is now 0.15 to 0.19 fF, and the iq bench gives 0.098° at tt without mismatch and 3.87° worst over the 20 samples (sample 7), within the row.

Tried and not kept: the buffers' input pair as Nx = 2, as Nx = 4, and as two Nx = 1 devices a side gave 3.77°, 4.39° and 3.88° worst over the same run at tt. The kit's npn mismatch scales each instance's emitter area with one random factor, so a larger Nx does not average it, and the buffer's pair is not the dominant term. The buffer stays as it was.

## Later runs of the same row

The tail mirrors were then redrawn as four 12.5 um fingers each instead of twenty of 2.5 um, to cut the extracted MOS from 82 to 17 (failure note "Loop: the extracted divider made the loop and vco benches slower"). The kit's MOS mismatch scales with 1/sqrt(W L m), so the tails' matching is the same, but the netlist's order of random draws changed, and the next 20-sample run of the edge-by-edge figure gave 5.86°, with 5 of 20 samples over 4°. Split into its parts, that run had a quadrature error (the mean of the rising and falling edge errors) of 1.07° rms and at most 1.96°, while half the difference of the two edges, which is the duty-cycle error of I and Q, was 2.09° rms. The run before it (0.79° and 1.82° rms) had met the row only by the draw.

The benches' figure was the larger of the rising-edge and the falling-edge error, so it carried the duty-cycle error of each clock as well as the phase between them. The figure is now the phase of Q's fundamental against I's, the mean of the two edge errors, and the duty-cycle error of each clock is printed beside it (duty_i_error_pct, duty_q_error_pct). On the same layout the iq bench gives 1.96° worst over the 20 samples at tt (1.84° for iqdiv alone), 0.038° at tt without mismatch, and 3.86° worst over 20 samples at slow, where the row does not run (3.79° on the later layout with the shorter clock buses). The edges themselves are up to 5.9° from their place at tt and 10.0° at slow, and the duty-cycle error reaches 2.5 % at tt and 4.8 % at slow. No row of the specification covers the duty cycle, and we list it in the datasheet for the correction loop that is later work.
