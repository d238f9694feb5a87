# Block bench divchain: operating point at the slow-and-cold crossing

The divider chain's block bench (iqdiv, the cmlbuf pair, the three cmldiv2, cml2cmos and tspc2 from a 16 GHz base-node clock) stopped at slowcold (ss, 2.375 V, -40 °C) on 059b166: the operating point of its transient failed, with ngspice naming iqdiv's clock-pair transistor xiq.xqi1, and every measure failed. The blocks of the chain ran at slowcold on their own benches.

## Cause

cml2cmos and tspc2 have dynamic nodes with no DC path, which the loop bench gives one through `.option rshunt=1e9` and this bench did not. At the other corners and crossings Newton found a solution without it.

## Fix

The bench sets `.option rshunt=1e9`. It then runs at slowcold (1.000 GHz clock with a 51.0 % duty cycle, 29.2 mW) and reads at tt what it read without the option, to the fourth digit (duty 50.32 %, 32.26 mW, the I/Q error 0.0144 deg), with `sh benches/blocks/run.sh divchain` on the sources of f8dabd2.
