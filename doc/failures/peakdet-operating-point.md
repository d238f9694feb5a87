# peakdet: the whole IP's operating point fails with the detector free

With peakdet on the base nodes, the loop and power benches' operating point failed at tt at every vtune of the walk-out (1.274 to 1.286 V), with the tank and base nodes held at the values of the core's own operating point (1.9915 and 1.5350 V). Gmin and source stepping both failed, and ngspice named the oscillator pair. The core deck, which carries the same peakdet without any hold, converged at once.

We bisected it with one-point transients of the same deck (schematic, tt, netlists of 9e8d152):

| Case | Operating point |
| --- | --- |
| The whole IP as it stands | fails |
| peakdet taken out of txpll | converges |
| vco_core of 0ef05a2 in place of the revised one | fails |
| gmpump of 59d9ff6 in place of the faster one | fails |
| peakdet's replica loop and rectifier nodes (pr, c1, x, nd, e, u, t, cm) held too | converges |
| only the replica loop (pr, c1, x, nd) held | fails |

peakdet's replica follower loop has a zero-current state, like any self-biased loop, and its rectifier hold node is defined only through the followers and the sink that the replica sets. With the base nodes held by .ic, Newton finds neither from the bench's start.

Fix: the core deck now prints these eight nodes as well, and the loop, power and drift benches hold them at those values through the operating point, as the pfd's idle state is held. A start-up path inside peakdet would let the benches drop the hold, and it is not built.
