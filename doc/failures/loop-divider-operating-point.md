# Loop bench: operating point with the extracted divider

With iqdiv's extracted netlist in txpll, the power bench at tt failed its operating point at all seven vtune values tried (1.414 to 1.426 V), with "Timestep too small" at the initial time point. The same bench on the schematic, in which the clock transistors are already split into one-emitter devices, converged at the first vtune (48.72 mW).

Variants of the failing deck were run by hand: without the extracted capacitors, without the floating-net resistors, and without the MOS junction areas, each failed; with the schematic's hv nMOS lines in place of the 82 extracted fingers it converged. The circuit is the same, so this is Newton's path through a deck whose latches regenerate about their balanced point, not a fault of the layout.

Fix: the core deck now prints the four divider outputs, and the loop bench's start holds them at their mean by .ic, as it does the tank, the base nodes and peakdet. The power bench then converged at the first vtune on the extracted divider (48.67 mW at tt).
