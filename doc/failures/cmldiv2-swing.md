# cmldiv2: swing above the CML standard

The first cmldiv2 had one common tail per latch (eight 10 um by 1 um hv nMOS units, 0.4 mA) and divided correctly at 8 GHz at tt, slow and fast. Its output swing in the cmldiv2 testbench was 0.48 V (tt), 0.50 V (slow) and 0.47 V (fast) peak to peak, above the 0.45 V limit of the CML standard. The excess was clock feedthrough of about 0.05 V above vdda plus a glitch of about 0.15 V inside each level, both driven by the tail node following the faster of the two follower outputs.

The latch tails were split in the same way as in iqdiv: each clock transistor has its own half tail of short, narrow 2.5 um by 0.45 um units, and the halves are joined by an rppd equal to the load. With the original 1 um by 3.6 um loads the swing dropped to 0.39 V (tt), 0.40 V (slow) and 0.39 V (fast) at the same power. In the divchain testbench the first cmldiv2, clocked by iqdiv instead of a sharp source, then swung only 0.358 V at tt, so the loads were lengthened to 3.8 um. The cmldiv2 testbench now gives 0.41 V (tt), 0.41 V (slow) and 0.40 V (fast).
