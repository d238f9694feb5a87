# Transistor loop preset off frequency

Three starts of the all-transistor loop at tt did not lock.

- A 30-cycle run from vtune 1.456 V, the lock point that the vco bench gave for code 6 before the oscillator core was finished, started 10.0 ps from its crossing as planned. The tank ran at 16.03 GHz over the last 10 cycles, the edge error ramped by 3 to 7 ps a cycle, and vtune was pulled from 1.456 to 1.430 V in 60 ns. The error was far outside the pull-in range of about 8 MHz. The run cost 35.6 ms of CPU a time point over 49,993 points.
- A run that enabled the sampler 25 ns into a power-up from zero found the tank still at rest (under 1 mV) at 26 ns, because the bias starts later in the whole IP than in its own bench. The run was stopped.
- With the vco bench's lock point of 1.112 V, a free-running pass of the whole IP gave 15.897 GHz, about 100 MHz low. The whole IP loads the base nodes and the tank with its wire estimates and the final sampler, which the vco bench of that time did not have.

A preset of 1.353 V at tt, from 15.897 GHz at 1.112 V and 427 MHz/V, was tried next, and the seeded operating point of the whole IP failed there in both the loop and the power bench (a CI run on a clean clone). The benches are back at the vco bench's presets, which keep the operating point but leave the loop outside its pull-in range, so this attempt also failed. The lasting fix is the frequency loop with the logic, or a start that does not depend on the Newton operating point (see loop-power-up.md).
