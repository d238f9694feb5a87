# iqdiv: tail headroom and swing at 2.375 V and -40 C

With Nx=1 clock transistors and 200 ohm loads, iqdiv divided correctly at every corner, but the run at ss models, 2.375 V and -40 C (the slow corner's process with the cold end of the range) failed two rules. The lowest tail node voltage was 0.432 V, below the 0.45 V that the headroom rule asks of vb - Vbe, and the output swing was 0.474 V peak to peak, above the 0.45 V limit of the CML standard.

The clock transistors were doubled to Nx=2, which lowers their Vbe by about 30 mV at the same current and lifts the tail node to 0.467 V in the same run. The larger clock pair couples more of the clock into the outputs, so the loads were cut to 4 um by 2.25 um of rppd (about 170 ohm). The swing in that run is now 0.442 V, and the least clock-pair Vce is 0.57 V.
