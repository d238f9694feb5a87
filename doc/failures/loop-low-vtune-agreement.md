# Loop: agreement at the lower vtune of band 6 at tt

With the coil at temperature and the PTAT tail, the band and vtune presets were first taken from the band search of the trim sweep: band 6 at tt, 2 at slow and 11 at fast. The loop bench (signoff sim on 87e8d3f, schematic, iqdiv extracted) found 16 GHz at vtune 1.039 V at tt and 1.111 V at fast, and on e0f145c at 1.034 V at slow.

| Corner, band, vtune | Lock drift (ps) | Drift over the settling cycles (ps) | Agreement with the model (%) |
| --- | --- | --- | --- |
| tt, band 6, 1.039 V | 0.54 | 0.60 | 22.8 |
| tt, band 7, 1.451 V | 0.22 | 0.31 | 9.4 |
| fast, band 11, 1.111 V | 0.83 | 0.37 | 11.4 |
| slow, band 2, 1.034 V | 0.53 | 0.55 | 21.1 |

The band 7 run at tt is a loop bench run on 1dcfe69 with that preset alone changed. The model bench's logic run, which runs the sequencer and its band search on the block models, locks on band 7 at tt and band 12 at fast, and the presets now take its codes.

## Cause

Not found. At band 6 the transistor loop settles more slowly than the model after the step, by about three reference cycles, while at band 7 it follows the model within 9.4 %. These were ruled out: the free-running drift of the start (0.71 MHz at tt on band 6, `make drift` on 1dcfe69, against 0.72 MHz on the former core at band 7), the amplitude's slope with vtune (1.0 % over 0.2 V on band 6, 1.9 % on band 7, from the model bench's Kvco runs), and the filter, whose capacitors are MIM. Band 6 at tt is a code that the band search can leave, since band 7 lies within one count of 16 GHz at vdda/2 there, so a part at tt can lock at that vtune.

## Status

Open. The agreement row is judged at the presets, where tt reads 9.4 % on band 7. The run on band 6 stays listed in signoff/pending as a case of the project's own.
