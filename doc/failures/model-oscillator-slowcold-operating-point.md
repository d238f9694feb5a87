# Model bench: oscillator operating point at the slow-and-cold crossing

The first model bench run at slowcold (ss, 2.375 V, -40 °C, signoff sim of benches/crossings.toml on 32510ad) stopped in its oscillator deck. Three of its six points failed the operating point: band 2 and trim 11 at vtune 1.1336 V, code 0 at vdda/2 and band 8 at trim 12. Dynamic and true gmin stepping and source stepping all failed, and ngspice named the PTAT core's npn (xbias.xqp1). The other five parts of the bench (filter, bias start, frequency pump, peakdet trip) ran, so the bench printed every figure but the loop gains.

## Cause

The deck holds div4 and the pfd on the reference, whose dynamic nodes have no DC path. The loop bench gives them one with `.option rshunt=1e9`, and the model bench's oscillator deck did not. At tt, slow and fast Newton still found a solution, and at -40 °C on the slow process it did not.

## Fix

The oscillator deck now sets `.option rshunt=1e9` as the loop bench does. The same deck in a run folder of its own converged at all six points, and the rerun at slowcold gave every figure ([Crossings](../crossings.md)). At tt the model bench read 8.34 MHz and 65.4 deg with it (signoff sim on a080347), as the CI run of f6e9b88 did without it.
