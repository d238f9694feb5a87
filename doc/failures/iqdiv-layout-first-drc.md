# iqdiv layout: first DRC run

The first GDS of layout/iqdiv.tcl (commit 5615d56, before the fix) matched its schematic in LVS but failed two rules of the kit's KLayout deck, found by `signoff run signoff/iqdiv.toml --only drc,lvs`.

- M3.d, four times at (±4.75, -2) and (±14.25, -2). The M3 landing between the stacked via2 and via3 under each hold base was the 0.3 µm square of the contact itself, 0.09 µm² against the 0.144 µm² minimum. The via2 there is now drawn 0.4 µm square, which gives 0.16 µm².
- M2.b, sixteen times, 0.888 µm below the centre of each latch and clock transistor. The M2 drop from each base via was drawn from the centre of the 0.24 µm base strip, and its 0.15 µm end cap reached 0.205 µm from the emitter's M2 pad, against 0.21 µm. Every M2 drop and riser now starts 1.3 µm from the device centre, beyond the strip, so the via's own M2 is the nearest edge (0.235 µm). The collector risers were moved the same way, as they sat exactly at 0.21 µm.

Both rules passed on the next run, with LVS still matching.
