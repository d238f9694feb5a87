# refbuf: output edge with the real receivers

With a 16/8 um output stage the reference buffer gave 49 ps rise and 43 ps fall times at tt. It drove the sspd inputs (NOR, delay chain and coupling capacitor), three flip-flop clock pins and 30 fF of route. A 32/16 um stage gave 36 ps and 33 ps at tt, but 49 ps and 46 ps at the slow corner.

The output stage is now 48/24 um behind a 16/8 um predriver. It gives 31/29 ps at tt and 24/22 ps at fast. At the slow corner it gives 43/41 ps, which still misses the 40 ps target. That case is open.
