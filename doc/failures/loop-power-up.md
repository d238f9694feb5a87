# Closed-loop start from the operating point

The whole-IP deck first started from its DC operating point with vtune and the filter preset by .ic. gmin and source stepping failed at some corners and presets (for example tt at every preset once the lean dzpump was in, and slow at 1.113 V), with ngspice naming the oscillator pair. The IP has latches, a floating vtune and self-heating HBTs, so the Newton start is a matter of luck and changes with every edit.

A power-up from zero supplies always starts, but the bias takes 20 to 40 ns to come up in the whole IP and the oscillator starts only after it, so the first run with the sampler enabled at 25 ns had a tank still at rest (under 1 mV) at 26 ns.

Fix: the loop bench powers the IP up once on a 5 ps step for 60 ns, takes every node voltage at the end as the initial condition of the fine passes (uic), puts the loop filter back at its preset, and gives the coil a 1 mA differential start current. The fine passes then start with the bias settled and the oscillator running.
