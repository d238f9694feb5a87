# dzpump: level-shifter edges set by the weak pull-up

The first level shifters were cross-coupled pairs with 1u pMOS loads and 6u, then 8u, nMOS. The complement of each shifted pulse was taken from the side that the weak pMOS pulls up, so the UP-only pulse started about 400 ps late, and together with a 1u-pMOS NAND3 that stretched the gate pulse and a 50 uA ramp into 14 fF, the dead zone in the dzpump testbench at tt exceeded 1.2 ns for UP and DN alike. The pump switches were also too small (10u pMOS), dropping 0.6 V at 200 uA.

Both phases are now taken from the node that the nMOS pulls down, the NAND3 has 3u pMOS, the ramp runs at 150 uA into a 2 x 2 um MIM, and the switches are 30u (UP) and 10u (DN). This gave a dead zone of 562 ps (UP) and 517 ps (DN).

The falling shifter edge was still about 500 ps slow, which at a 1 ns offset keeps the shifted UP pulse high until close to the next reference edge. The latch is now 3u pMOS over 16u nMOS, which shortens that edge to about 300 ps. With this change and the shorter pfd reset path together, the fll testbench at tt pumps with the right sign at a 1 ns offset. The two changes were not tried apart.
