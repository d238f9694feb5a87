# Loop bench: operating point with the extracted divider

With iqdiv's extracted netlist in txpll, the power bench at tt failed its operating point at all seven vtune values tried (1.414 to 1.426 V), with "Timestep too small" at the initial time point. The same bench on the schematic, in which the clock transistors are already split into one-emitter devices, converged at the first vtune (48.72 mW).

Variants of the failing deck were run by hand: without the extracted capacitors, without the floating-net resistors, and without the MOS junction areas, each failed; with the schematic's hv nMOS lines in place of the 82 extracted fingers it converged. The circuit is the same, so this is Newton's path through a deck whose latches regenerate about their balanced point, not a fault of the layout.

Fix: the core deck now prints the four divider outputs, and the loop bench's start holds them at their mean by .ic, as it does the tank, the base nodes and peakdet. The power bench then converged at the first vtune on the extracted divider (48.67 mW at tt).

The hold did not last. After the tail mirrors were redrawn as four wide fingers (17 extracted MOS), the CI run of 02576c4 failed the operating point at tt at every vtune with the outputs held, for the loop, power and drift benches, while the same deck converged by hand with the hold left out, on the extracted and on the schematic divider alike. The deck sits on a knife edge, and which start converges turns on details of the netlist.

Fix: the loop bench now tries each vtune first with the divider free and then with its outputs held, before it walks vtune out, and the .ic line of the hold is written into the deck only for the held starts. In the CI run of 01378b2 every run of the loop, power and drift benches converged at the preset vtune: at tt and slow with the divider free, at fast only once it was held.
