# peakdet: bench bisection read the comparator's memory

The block bench finds the trip by bisection within one transient, altering the amplitude between stops. The first version held each amplitude for 10 ns and decided from amp_high at the end. The first pass started from rest and read low at the midpoint, 0.155 V, and every later pass read high, so tt, slow and fasthot all returned 0.155117 V at the source (commit dae3070 and the netlists before it, schematic). At fasthot amp_high was still high 12 ns after the amplitude dropped to 0.95 of that, so the trip there lay lower, and the step measurement failed. A pass also left the comparator on the side of its last decision, which biased the next one.

Every pass now drops to 0.8 of the amplitude under test for 8 ns and then holds it for 20 ns, so each decision is taken rising from below, as the sequencer takes it after a trim step, and the run starts with 20 ns at the lower bound. The step check waited 25 ns below the trip before the step, which was too short at slow (amp_high still at 1.0 V there, commit dae3070), and now waits 40 ns.

The trip is therefore the amplitude that raises amp_high within 20 ns from below. Near the trip the comparator decides slowly (amp_high was at 0.59 V after 20 ns at 0.15625 V at tt), so the trip reads up to about 0.5 mV high against a longer hold.
