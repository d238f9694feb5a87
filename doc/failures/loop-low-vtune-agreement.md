# Loop: agreement on bands that lock near 1.0 V

With the coil at temperature and the PTAT tail, the band and vtune presets were first taken from the band search of the trim sweep: band 6 at tt, 2 at slow and 11 at fast. These lock near 1.0 V, where the former core locked between 1.3 and 1.6 V. The loop bench (schematic, iqdiv extracted) read:

| Run | Corner, band, vtune | Settling cycles | Drift over the settling cycles (ps) | Lock drift (ps) | Agreement with the model (%) |
| --- | --- | --- | --- | --- | --- |
| signoff sim on 87e8d3f | tt, band 6, 1.039 V | 11 | 0.60 | 0.54 | 22.8 |
| signoff sim on e0f145c | slow, band 2, 1.034 V | 11 | 0.55 | 0.53 | 21.1 |
| 1dcfe69 with band 7 preset | tt, band 7, 1.451 V | 11 | 0.31 | 0.22 | 9.4 |
| b83e7c4, 16 and 45 cycles | slow, band 2, 1.034 V | 16 | 0.44 | 0.70 | 14.0 |
| b83e7c4 | slow, band 2, 1.034 V | 15 | 0.44 | 0.76 | 14.5 |
| b83e7c4 with band 6 preset | tt, band 6, 1.039 V | 15 | 0.12 | 0.32 | 6.9 |

## Cause

On the bands that lock near 1.0 V the phase error still drifted by about 0.6 ps over the 11 settling cycles, twice as much as on band 7 at tt. The step was then applied to a loop that had not settled, and the drift carried on under the step's settling, about three reference cycles behind the model. The free-running drift of the start is the same on both bands at tt (0.71 MHz on band 6, `make drift` on 7cd98a0, against 0.72 MHz on the former core at band 7), so the difference lies in how the closed loop takes up that drift at the lower vtune. It was not traced further. The amplitude's slope with vtune (1.0 % over 0.2 V on band 6 against 1.9 % on band 7) and the filter, whose capacitors are MIM, were ruled out.

## Fix

tt and slow settle for 15 cycles before the step. Slow runs 45 cycles after it, so its run stays at 60 cycles and 106,391 planned points. Band 6 at tt, a code that the band search can also leave there, since band 7 lies within one count of 16 GHz at vdda/2, now reads 6.9 %. The presets take the band and trim codes of the model bench's logic run (band 7 at tt, 12 at fast).
