# Faults: cmlbuf's tail at four times its width crashes the power bench instead of failing its row

The second circuit fault of signoff/txpll.toml was first aimed at the power row (at most 60 mW at tt, 47.80 mW) with cmlbuf's tail device M2 drawn at w=40u for w=10u (ng=2, m=38), four times its width. The power bench (`signoff sim signoff/txpll.toml power --corner tt`, on a copy of 822ed27 with the patched schematic and `make netlists`) gave no figure: the operating point failed at the vtune preset of 1.420 V, and at the next start that the bench tries, ngspice stopped the transient at 1.25e-14 s with "Timestep too small ... trouble with xpll.xbufi.xq1". A crash is no catch for signoff, so this slip cannot serve as a fault.

Likely cause, not traced further: at four times the width the tail would take up to four times its 1.9 mA, up to about 1.6 V across a 210 ohm load, which would pull the output pair's collectors below their bases, and the simulator finds no start from there.

The tail at twice its width (w=20u) was not simulated: by the schematic the tail draws 1.9 mA from 2.5 V, 4.75 mW a buffer, so even doubled in both buffers it adds at most about 9.5 mW, to about 57 mW, under the 60 mW bar.

Fix: the fault is the bias block's reference resistor R1 drawn at half its length (tests/faults/bias_short_reference_resistor.patch), which nearly doubles every bias current. The power bench converges with it and gives 87.45 mW at tt.
