# Behavioural loop out of pull-in range

The first behavioural loop (behavioural oscillator, detector and pump with the coil model, the kit loop filter and the transistor refbuf) started with its tank 57 MHz above 16 GHz at the preset vtune. The phase error ramped by 7 ps every reference cycle for all 120 cycles and the loop never locked.

Cause: the sub-sampling loop only pulls in over a range of the order of its bandwidth, about 8 MHz. A 57 MHz error is the frequency loop's job, and it was off in this run.

Fix: the loop starts from a vtune that puts the free-running tank within a few MHz of 16 GHz. The behavioural core was recentred so that 16 GHz falls at vtune = 1.25 V, and the transistor loop bench finds its preset vtune from two free-running passes at the band code. With that the behavioural loop locked, with 0.92 ps of drift over the last 10 cycles.
