# gmpump: extra charge from the degeneration midpoints

The pump window opens and closes a switch between the two degeneration halves. With 1 um wide rppd the parasitic capacitance at the two midpoints was large. That charge is exchanged through the switch when it closes, but it is restored through the input pair when it opens. At 0.1 V held, the charge per window was 27 % above gm times 0.1 V times 1 ns.

The halves are now 0.5 um wide, and R1 of the filter uses the same width. The excess dropped to 12 %.
