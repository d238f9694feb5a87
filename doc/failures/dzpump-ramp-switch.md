# dzpump: fll_en switch in the ramp path moved the dead zone

The first way we stopped the pump decision with the frequency loop off was an hv nMOS in series with the ramp's current sink, its gate on fll_en (commit dbeb2f1). With fll_en low the ramp never fell, the pump switches stayed open, and a whole-IP run at slow left 0.036 fC a cycle on vtune from dzpump (note "dzpump: pump switches toggle in lock with fll_en low").

The switch sits on the node that the ramp shares its charge with at each pulse, and its on-resistance lowers the ramp current once the ramp has fallen. Both move the dead zone. The fll testbench (benches/blocks/fll.sp, by hand on the schematics) and the model bench's fll deck (by hand, same deck as the model bench) gave:

| Switch | fll testbench, lead and lag (ps) | Model bench dead zone (ps) |
|---|---|---|
| none (commit b639cc5) | tt 524 / 496, slow 574 / 535, fast 493 / 470 | tt 440, slow 502, fast 316 |
| 10u / 0.45u | tt 454 / 384 | |
| 4u / 0.45u | tt 512 / 487, slow 606 / 568, fast 474 / 443 | tt 416, slow 514, fast 279 |
| 3u / 0.45u | | tt 452, slow 528, fast 303 |
| 2u / 0.45u | tt 602 / 528 | tt 501, fast 339, slow unfitted |

With 4u the model bench's dead zone fell to 279 ps at fast, below the 300 ps floor, and at 2u the slow charges strayed from the dead-zone line, so the fit failed there. No width kept every corner inside 300 to 700 ps on both benches with margin.

The switch was removed. With fll_en low an hv nMOS now clamps ibias to vss at the pump's own input, which stops the ramp and the pump mirrors alike and leaves the ramp path as it was. The fll testbench on commit b8fdd20 gives the dead zone of commit b639cc5 within a picosecond (tt 524 / 496 ps, slow 574 / 535 ps, fast 492 / 469 ps, reach 1.65, 1.5 and 1.65 ns, no charge against the offset), and the model bench's fll deck gives tt 440, slow 502 and fast 316 ps.
