# Free-running passes with the sampler tracking

The first whole run of the new loop bench at tt found vtune by free-running passes with the reference held low, so the sampler tracked the base nodes the whole time. Two passes gave 15.98891 GHz at 1.35300 V and 16.00024 GHz at 1.37941 V. The loop run from 1.37941 V, started 8 ps from the lock point, never locked. The reference edge moved against the falling tank crossing from -1.0 ps to +18.3 ps over 50 cycles, at first by 1 ps a cycle, and the last ten cycles spanned 3.58 ps. vtune fell from 1.3794 V to 1.3721 V, yet the tank still ran at 16.003 GHz over the last ten cycles (run of 82,680 points, 12.9 ms of CPU a point, 19.5 CPU-min with the passes).

Cause: once the reference runs, the sampler holds for half of each cycle, and the base nodes see a lighter load than while it tracks. The tank then runs about 8 MHz faster than the free-running passes measured, which puts the phase near the edge of the detector's linear range before the integrating path of the filter can take up the 19 mV that the shift needs.

Fix: the passes that find vtune run with the reference on and the sub-sampling pump off (ss_en low), and measure 32 tank periods from the first reference edge. A separate short pass repeats the loop run's own start up to its first reference edge and gives the crossing that the reference is preset against.

With the fix, the passes at tt gave 15.99860 GHz at 1.35800 V and 16.00001 GHz at 1.36134 V, and the loop run locked from 8 ps before its expected lock point (the plan's 9 ps before the falling crossing), with 0.374 ps of drift over the last ten of 50 cycles. It settled 14.8 ps before the crossing, which is now the bench's lock point at tt.
