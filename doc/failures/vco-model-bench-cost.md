# vco and model benches over their CPU shares

In the CI run of a30cbb4 (8 cores, schematic) the vco bench took 19.3 CPU-min for its three corners (tt 5.7, slow 7.6, fast 6.0) against its share of 15, and the model bench 12.7 (tt 4.1, slow 4.1, fast 4.5) against 12. The model bench runs a second time for the fault long_filter_resistor, so its cost counts twice.

Cause, vco bench: 40 transients of 1.4 to 2.6 ns each at 1.25 ps, every one grown from a 0.4 fC kick, at about 6.7 ms a point at tt with every load of txpll on the base nodes and behind iqdiv. The margin runs (six operating points and AC sweeps) took 13 CPU-s, the 40 operating points of the transients about 35. Attempts, each `signoff sim signoff/txpll.toml vco --corner tt` on a machine running other benches beside it:

1. The kick at four times its charge (up to 7.7 mV a side) and the first settle check at 0.8 ns instead of 1.2 ns: the runs ended only 0.1 to 0.2 ns sooner, since the amplitude and the frequency settle more slowly than the tank grows, and the bench took 314 against 346 CPU-s. Not enough.
2. The same with the step at 2 ps: 263 CPU-s. The points fell by 37 %, but a point cost 8.6 against 6.7 ms, since Newton needs more iterations at the longer step. The bank ends read 1 to 3 MHz from the 1.25 ps run after the post's trap correction (f_min 14.5631 against 14.5622 GHz, f_max 17.4479 against 17.4452 GHz, overlap 244.0 against 243.7 MHz). Still over the share at slow by estimate.
3. Also the dividers behind iqdiv (div1, divq and div2) left out, their bias outputs on diodes, and the kick at three times its charge: 238 CPU-s at tt and 291 at slow, but at fast the tank read 12.3 mV a side just after the kick, over the post's 10 mV for a small kick, so the bank rows had no figure there. A 1.6 ns run at code 8 at tt cost 22 % less without the dividers, and its tank read about 1 MHz lower.
4. The kick back at 0.4 fC, the rest as in the third attempt. This stands: 205, 278 and 221 CPU-s at tt, slow and fast, three runs side by side, against 5.7, 7.6 and 6.0 CPU-min in the CI run of a30cbb4. Against that run the bank ends moved by at most 4 MHz (f_min 14.5631, 13.9197 and 15.2958 GHz, f_max 17.4481, 16.7327 and 18.2327 GHz, overlap 245.2, 174.2 and 322.4 MHz at tt, slow and fast), the base amplitudes by at most 0.5 mV, and the held trim codes stayed 9, 15 and 5.

Cause, model bench: peakdet's bisection is one transient of 144 ns at 1.25 ps (84 CPU-s at tt), and the two trim runs of the oscillator deck ran a whole reference cycle that their figure does not use.

Fix: the bisection runs at 2.5 ps and took the same five decisions at tt. Its swing at the found amplitude read 0.3 mV low there, since the samples fall on the same 25 phases of every period, so the swing is read in a second run of 16 ns at 1.25 ps (0.156145 V against 0.155963 V from the one run at 1.25 ps). The trim runs end 1 ns after the reference starts, where every run of the deck had its largest base swing at tt, and their amplitudes read the same to six digits. The first version read the tank frequency from all six runs and failed at tt with one reference edge in a trim run; the frequency now comes from the four runs that span a reference cycle. The bench took 206 CPU-s of simulation at tt against 247.
