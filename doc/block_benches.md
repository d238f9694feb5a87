# Block benches

The block benches are plain ngspice decks, run by hand from their folder with the kit's `.spiceinit` beside them and `PDK=ihp-sg13g2`. Each loads its block with the next stage of txpll.

| Bench | Measures |
|---|---|
| bias.sp | output currents, vb and its load step |
| bias_supply.sp | vb's drop and each mirror device's Vds - Vdsat over vdda from 2.3 to 2.7 V |
| lsup.sp | static level shift, delays and leakage |
| refbuf.sp | reference edges and duty cycle into the real receivers |
| sspd.sp | held differential voltage against the reference delay, pump window |
| gmpump.sp | transconductance, offset, leakage and charge per window |
| detector.sp | mean pump current against phase, refbuf to lpf (Kss) |
| lpf.sp | filter impedance against the ideal network |
| pfd.sp | UP and DN pulse widths against the reference to fb offset |
| dzpump.sp | pump currents, dead zone, hold divider and off leakage |
| fll.sp | pfd, dzpump and filter, pump charge against the offset |
| peakdet.sp | trip amplitude by bisection, settling after a step across it, chatter, base-node load, supply current |
| iqdiv.sp | I and Q from a 16 GHz base-node clock, clock-pair headroom |
| cmlbuf.sp | 8 GHz buffer into the serializer's clock pin |
| cmldiv2.sp | 8 GHz divide-by-two into a second cmldiv2 |
| divchain.sp | divider chain from the base nodes to the 1 GHz CMOS clock |
| cml2cmos.sp | 1 GHz conversion into tspc2 |
| tspc2.sp | 1 and 1.5 GHz clocks divided to fb |
| div8.sp | clk_count frequency and duty from fb |
| div4.sp | clk_logic frequency and duty from the reference |
