# refbuf: output edge with the real receivers

With a 16/8 um output stage the reference buffer gave 49 ps rise and 43 ps fall times at tt. It drove the sspd inputs (NOR, delay chain and coupling capacitor), three flip-flop clock pins and 30 fF of route. A 32/16 um stage gave 36 ps and 33 ps at tt, but 49 ps and 46 ps at the slow corner. A 48/24 um stage behind a 16/8 um predriver gave 31/29 ps at tt and 43/41 ps at slow, still above the 40 ps target.

The predriver at fanout 3 set the slope into the output stage, and the rise was the slower edge. The predriver is now 24/14 um and the output stage 56/24 um. At the slow corner this gives 38.4/38.5 ps for 0.272 mW, against 0.240 mW for the previous stage with the same receivers. A 24/12 um predriver alone gave a 40.8 ps rise.
