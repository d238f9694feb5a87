# bias: the start-up run of the block bench stopped on its first step

With the PTAT core in bias, the block bench's start-up run from every node at zero (`tran 1n 500n uic`) stopped at slow with "Timestep too small; initial timepoint" at QP1. A 0.1 ns step let slow through, but tt then stopped at 1 ps on the start-up node ns, and at fast, slow and cold and fast and hot the 50 uA crossing was read at under 1 ps, on the current spike of the uic state, where every pMOS gate sits at 0 V.

## Cause

A uic start puts every node at 0 V with the supply at its full value, a state that no circuit meets. The HBTs of the PTAT core and the start-up branch then start from a point that Newton can't leave at some corners.

## Fix

The start-up run now ramps the supply and bias_en from 0 V in 10 ns, from the operating point at 0 V, where every node is at zero as before. ib_vco reaches 50 uA after 72, 69, 66, 100 and 45 ns at tt, slow, fast, slow and cold, and fast and hot.
