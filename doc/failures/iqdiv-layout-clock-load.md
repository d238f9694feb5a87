# iqdiv layout: clock wiring loaded the oscillator

For symmetry the second layout ran both clock buses over all eight columns, 0.4 um wide and 1 um apart, and every base drop down to the lower bus. Magic gave 10.46 and 10.61 fF on clk_p and clk_n, 2.06 fF of it between the two, which a differential pair sees twice, where the schematic had estimated 3 fF. In the CI run of 02576c4 the model bench read the base amplitude 7 to 9 % below the schematic's (0.1405, 0.1439 and 0.1345 V a side at tt, slow and fast), Kss fell with it and the slow bandwidth came to 5.80 MHz against its 5.6 MHz floor. At fast the tank ran 77 MHz low at the preset vtune, and the loop bench's vtune search failed there.

Each bus now spans only the four columns that it drives (the two spans mirror each other under the swap of clk_p and clk_n), 0.3 um wide and 2.4 um apart. The clock inputs carry 6.46 and 6.73 fF with 0.71 fF between them. In the CI run of 01378b2 the base amplitude was back within 2 to 3 % of the schematic's (0.1502, 0.1532 and 0.1445 V), the slow bandwidth 6.17 MHz, and the loop locked at every corner.
