# Model bench: pump charge against a sliding tank phase

The first detector arrangement of the model bench ran vco_core loaded as in txpll at the lock code, with vtune 0.2 V below the lock point, so that the tank slid against the reference by about 0.16 of its period a cycle. The charge per reference cycle against the tank phase at each edge was to give Kss and the lock phase in one run, and Kvco came from the same run. At tt the held differential voltage followed a clean sine of 0.165 V amplitude over the seven edges, but the charge per cycle (1.3 to 3.7 fC) did not follow it at all, and the sine fit was rejected. The 15 ns run cost 88 CPU-s.

Two things were found:

- vtune was the measuring source, so the varactor current at the tank frequency entered the charge. Since the tank phase at each edge differs, the varactor charge did not cancel between edges.
- The pump carries charge from one cycle into the next. With the phase held still at tt, the charge difference between two phases settles by a ratio of 0.62 a cycle, a pole near 38 MHz. A sliding phase therefore reads a filtered characteristic whose phase and slope depend on the slide rate.

The bench now gives the pumps their own source at the lock vtune. The sampler characteristic comes from one run whose base-node source is an eighth of a tank period a cycle off 16 GHz, since the sampler holds no memory. The pump runs for five cycles at two fixed phases an eighth of a period either side of the held zero, and its steady charge is extrapolated from the last three cycles. Detector and pump are driven at the base amplitude that the oscillator runs measure, through 100 ohm. The pump pole is a figure of the bench and enters the loop model.
