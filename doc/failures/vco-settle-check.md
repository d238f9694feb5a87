# vco bench: settle check marginal at tt and fast

The vco bench runs each point until its amplitude settles and then measures the frequency over whole periods of its last two 0.25 ns windows, and its post-processing rejects a point whose frequency moves by more than 5 MHz between them. In the CI run of commit fda5b06 the measure of whole periods failed at one point at tt, because the last crossing predicted from the first period fell past the end of the run, and the run gave no figure. Commit 6429a26 measures one period fewer. In its CI run the measure held, but the post then rejected code 0 at 0.5 and 2.0 V and code 3 at 0.5 V at tt (frequency moving 5.2 to 5.4 MHz, amplitude 292 to 362 mV at 1.6 to 1.8 ns) and code 0 at 0.5 V at fast (5.0 MHz at 1.3 ns), so the bank rows have no figure at any corner.

Cause: at code 0 the tank still pulls in frequency by a few MHz while its amplitude changes by under 1 %, and a frequency taken over about four periods carries an error of the same size. The settle limit and the measurement window are too close for these points.

Fix: open. The frequency should be measured over a longer last window at the points that settle late, or the amplitude settle limit tightened so that those points run longer. Both raise the bench's CPU, which is already over its share at slow.
