# bias: vb follower rang and leaked when disabled

The flipped follower that drives vb (MF, MS) first had no compensation. With 1 pF on vb and a 30 µA load step it oscillated at about 60 MHz, because the poles at x and at vb lay close together. A 1.5 pF capacitor from x to vdda (CX) now makes x the dominant pole, and the same step settles in about 100 ns.

MR and MF first had their n-wells tied to their sources. When bias_en was low, x was pulled to vdda while the base load pulled vb down, so MF's drain-well diode conducted and the disabled block drew 118 µA. Both wells now sit at vdda (the two sources are at the same voltage, so the replica still matches) and MPOFF3 holds g at vdda, which leaves 15 pA at tt.
