# Loop: the extracted divider made the loop and vco benches slower

The first layout drew each tail mirror as one device of twenty 2.5 um fingers, as the schematic's m = 20 suggested, and Magic extracts every finger as a transistor of its own. With that netlist in txpll, CI on a clean clone of 37b00ba took 27.1 and 33.6 CPU-min for the loop at tt and fast (18.8 and 23.6 on the schematic), 30.2 CPU-min for the vco bench (20.9), and 136.9 CPU-min in all with the slow loop stopped after its first pass, so a whole run would have passed the 150 CPU-min budget. The divider held 82 PSP transistors where the schematic had 5 instances.

The tail mirrors are now four fingers of 12.5 um each and the bias diode one finger of 5 um, in the schematic and the layout alike, so the extracted divider holds 17 transistors. The kit's MOS mismatch scales with the gate area, so the mirrors match as before.
