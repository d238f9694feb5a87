# peakdet: comparator slow, latched or offset

The comparator compares the shifted hold node (u) with the replica emitter (t), both near 0.5 to 0.95 V, so its input pair is hv pMOS. A 5 % amplitude step moves u - t by about 6.7 mV. Four designs were run. The first three were hand-written netlists in the worktree, not committed, with the bias block of commit 0dc4bc7 (schematic), driven at 16 GHz on vb through 100 ohm.

- A five-transistor stage with an nMOS mirror load, a common-source stage and a thick-oxide inverter at vdig. With the amplitude below the trip the first-stage output sat at 1.68 V, against 0.85 V at balance, and slewed at about 40 mV/ns, so amp_high rose about 25 ns after u - t crossed zero (tt, 0.162 V a side from rest).
- Diode loads with a cross-coupled pair of 0.6 of the diode width for gain. The pair held a full imbalance (0.87 V between the loads) for about 20 ns after the input reversed. The bisection read 0.168 V at tt, and amp_high was still high 12 ns after the amplitude fell to 0.95 of that.
- Diode loads and a current comparator with an lv pMOS mirror on vdig. The first stage gained only 1.5, and the output node slewed at 40 to 50 mV/ns. A 60 kOhm resistor from the output to the mirror node made it faster (rise 6.8 ns, fall 9.0 ns at tt) but set the balance at the mirror node rather than at the threshold of the inverter behind it. The trip fell to 0.134 V at tt, and at fasthot amp_high stayed high down to 0.124 V. The stage also drew up to 95 uA from vdig while its output sat near the inverter threshold.
- The design kept: 50 kOhm rppd loads on the first stage (gain about 5), a five-transistor second stage whose output rises to about 1.3 V, then a thick-oxide inverter and an lv inverter at vdig. It settles in 8.0 ns rising and 16.3 ns falling at tt, and falls in 32.7 ns at slow (block bench, commit dae3070, schematic).

A later try with 80 kOhm loads, 2 um mirror loads and an inverter threshold near 0.65 V raised the second-stage output to 1.8 V at tt, which lengthened the fall, and at slow amp_high had not fallen 35 ns after a step to 0.150 V (schematic edit of dae3070, not committed). The fall at slow stays the slowest figure of the block.
