# Closed-loop start from the operating point

The whole-IP deck first started from its DC operating point with vtune and the filter preset by .ic. gmin and source stepping failed at some corners and presets (for example tt at every preset once the lean dzpump was in, and slow at 1.113 V), with ngspice naming the oscillator pair. The IP has latches, a floating vtune and self-heating HBTs, so the Newton start is a matter of luck and changes with every edit.

A power-up from zero supplies always starts, but the bias takes 20 to 40 ns to come up in the whole IP and the oscillator starts only after it, so the first run with the sampler enabled at 25 ns had a tank still at rest (under 1 mV) at 26 ns.

A start with every node set from a settled power-up (uic) failed at the first time step, because the HBT and MOS internal nodes can't be given initial conditions and start at zero.

Fix, partial: the loop bench powers the IP up once on a 5 ps step for 60 ns and gives the last node voltages to the fine passes as .nodeset, with the loop filter at its preset. The operating point then converged at tt and slow with vtune at the settle pass's own value, and the oscillator was at 0.67 V differential 1.5 ns into the pass. A pass at another vtune (1.262 V after a settle at 1.112 V) and once at the same vtune (1.161 V) still failed, so the start stays open.
