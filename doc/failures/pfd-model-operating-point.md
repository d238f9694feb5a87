# pfd: model bench operating point failed at fast

The model bench reads the frequency pump from its fll deck, in which the bias block feeds dzpump and vtune is held at vdda/2. With the dynamic pfd and dzpump of commit dbeb2f1, the operating point of that deck failed at fast at every offset ("Transient op failed, timestep too small", every node NaN, trouble reported at the bias block's enable node). The model bench then stopped at the frequency pump and gave no bandwidth, phase margin or cold start at fast. The same deck had converged at every corner with the dzpump of commit b639cc5.

## Cause

The inner nodes of the dynamic pfd (up_n, dn_n) have no DC path while ref and fb are low, and the fll deck carries no rshunt. Newton then depends on its path through the whole deck, so a change elsewhere (here one device more in dzpump) can tip it into failure. The whole-IP stimulus already holds the pfd's idle state with .ic for this reason.

## Fix

The fll deck now holds the same idle state through the operating point (up_n and dn_n at vdig, up, dn and reset at 0). A copy of the failing deck, run by hand at fast, converged at all eight offsets with the .ic lines and failed at all eight without them. The model bench at fast then ran whole on commit b8fdd20 (schematic): bandwidth 9.80 MHz, phase margin 58.4 deg, cold start 12.82 us, frequency pump 331 uA and dead zone 316 ps.
