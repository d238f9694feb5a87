# Loop: the revised core with the amplitude trim drifts after start and loses lock at slow

The slow start-up margin and the slow bandwidth were attacked together with a revised oscillator core and the digital amplitude trim of the plan. The core has a pair of Nx 4, coupling capacitors of 96 fF, bank switches of 162 um with units of 26 fF, no fixed tank capacitor, and a tail of 15 fixed units plus a 3-bit DAC of 2, 4 and 8 units. peakdet was rebuilt so that its trip tracks the corner (a replica follower at three times the rectifier's current density, a copy of the base current taken out of its threshold), and the sequencer's BIAS step lowers the tail code from 7 until the trip. The trim settles on codes 4, 7 and 3 at tt, slow and fast on the core. This design is in commit d10e236 and is not part of the IP.

On the blocks and the model it met every row it was aimed at (schematic, signoff sim, one corner at a time):

| Figure | tt | slow | fast | Run |
| --- | --- | --- | --- | --- |
| Bank low end, high end (GHz) | 14.59, 17.48 | 13.94, 16.75 | 15.33, 18.25 | vco bench, ad787d8 |
| Band overlap (MHz) | 254 | 182 | 328 | vco bench, ad787d8 |
| Tail over critical current, code 15 | 3.04 | 2.12 | 4.59 | vco bench, ad787d8 |
| Crest Vce, largest Vbc (V) | 1.40, 0.26 | 1.22, 0.36 | 1.49, 0.30 | vco bench, ad787d8 |
| Bandwidth (MHz) | 8.85 | 6.95 | 9.43 | model bench, f126760 |
| Phase margin (deg) | 57.8 | 57.6 | 58.7 | model bench, f126760 |
| Cold start (us) | 13.44 | 13.46 | 13.44 | model bench, f126760 |
| Power (mW) | | | 54.0 | power bench, ad787d8 |

The loop bench's operating point at fast failed on that core at every vtune from 1.438 to 1.450 V with the base nodes held 0.95 V below vdda, and a scan of the held start converged with them 1.0 V down at every tank hold tried, so the loop and power benches now try both base holds at each vtune. The loop bench did not hold the design, though:

| Corner | Commit | lock_drift_ps | Static phase error (ps) | Assumed lock point (ps) | vtune start, end (V) |
| --- | --- | --- | --- | --- | --- |
| tt | f126760 | 2.33 | -31.5 | -14.5 | 1.3574, 1.3751 |
| slow | 6541b53 | 33.3 (slipped) | -143 | -19.2 | 1.2013, 1.1992 |
| fast | 010f534 | 0.636 | -19.9 | -11.7 | 1.4608, 1.4803 |

At tt the error left its 6 ps start and ran on past the assumed lock point towards the edge of the sampler's range, with vtune rising 18 mV. The tank frequency of the lock run, read every 32 crossings, falls from 16.002 GHz at 1 to 2 ns to 15.991 GHz at 15 ns while vtune stays at 1.358 V, and the loop has to chase it. A 20 ns free-running run of the same start at tt, with more nodes saved, shows vb dipping 12 mV in the first 4 ns as the oscillation grows and recovering over the next 15 ns, the tail node rising 11 mV and the off bank switch nodes creeping towards vdda. The free-running passes are 3.5 ns long, so they see the frequency before this drift and start the lock run about 10 MHz from where the tank settles. The old core drifted too, but by about 2 mV of vtune over the whole run. The larger pair draws twice the base current and loads vb with twice the base capacitance, which is the likely reason, but the node that sets the drift was not found.

In the IP the oscillator runs for microseconds of band search and frequency loop before the sub-sampling loop takes over, so the drift is a property of the bench's start from the operating point, but that has not been shown. The design therefore keeps the old core. Next steps: speed up or stiffen vb so the base current step settles in a few nanoseconds, or give the free-running passes a settled tank (a longer pass costs about 4 CPU-min each at the loop's step).
