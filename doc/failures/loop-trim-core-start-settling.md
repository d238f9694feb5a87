# Loop: the core with the tail trim still drifts after a start at its own DC values

The loop bench now holds the tank and base nodes at the DC values of vco_core alone, read from an operating point of benches/core_op.sp (bias, coil, vco_core and the base-node loads of txpll, reference low) at the corner's band, trim and vtune presets. The iqdiv and sspd loads draw base current through the core's base resistors and lower the base nodes by 16 mV at tt, so they stay in that deck. A drift run of 15 ns at fixed vtune with the reference held low then measures the tank over windows of 32 falling crossings.

On the design's core (circuits of 59d9ff6, schematic) the drift-only mode of the loop bench of 0db0a8d was run by hand at each corner with the environment that `signoff sim` sets. Its vtune figure read single samples, which carry the tank's ripple through the varactors, so the vtune figures below were measured again from the same raw files with the window means of dfb6543. The tt frequency figure was repeated exactly by `signoff sim signoff/txpll.toml loop --corner tt` on dfb6543.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| Tank at rest (V) | 1.9968 | 1.8921 | 2.1118 |
| Base nodes at rest (V) | 1.5345 | 1.4309 | 1.6623 |
| free_drift_mhz, after the first 2 ns | 0.343 | 0.295 | 0.412 |
| vtune_drift_mv, spread of the window means | 0.197 | 0.063 | 0.242 |
| Settled tank, reference low (GHz) | 15.9910 | 15.9897 | 15.9921 |
| CPU of the drift run (s) | 149 | 151 | 203 |

Every corner is inside the 1 MHz that the plan expects. In each run the first window after 2 ns is the highest and the later ones agree within 0.1 MHz. The whole loop bench at tt from that start locked with lock_drift_ps 0.323 and step_error_pct 17.7 in one free-running pass, at 22.9 CPU-min in all, of which the drift run took 2.4.

The core with the tail trim of 0ef05a2 (pair Nx 4, first sizes) failed that figure. It was run in a stand-in of the IP, the txpll and top decks of 974ab22 without peakdet (not yet in the library) and without the bias block's ib_pk output, at tt with code 6 and vtune 1.361 V, using the loop bench of dfb6543 with the trim ports added on the core instance of core_op.sp.

| Start | Trim | Tank hold (V) | Base hold (V) | Drift after 2 ns (MHz) | Last minus first window (MHz) |
| --- | --- | --- | --- | --- | --- |
| Core at rest | 8 | 1.9954 | 1.5352 | 0.64 | 0.64 |
| Core at rest | 15 | 1.8438 | 1.5329 | 1.62 | 1.62 |
| vdda - 0.5 V and vdda - 0.95 V | 15 | 2.0 | 1.55 | 1.11 | 0.37 |
| Core at rest, 0.7 V across the tank | 15 | 1.8438 | 1.5329 | 7.15 | -7.15 |
| Core at rest, 150 fC kick across the tank | 15 | 1.8438 | 1.5329 | 1.58 | 1.58 |

That core's tank sits at 2.169, 1.995 and 1.844 V at rest at trim 0, 8 and 15 at tt (2.057, 1.891 and 1.746 V at slow, 2.288, 2.111 and 1.956 V at fast), while its base nodes move by less than 11 mV, so a hold at vdda - 0.5 V is up to 170 mV off the centre tap.

Cause: at trim 15 the hold is right, and what remains is the oscillator's own settling after its 10 mV start. Averaged over each window, the tank amplitude overshoots to 0.775 V in the first 2 ns and settles at 0.733 V within about 5 ns, while the tank's common mode dips to 1.813 V and settles at 1.833 V, 11 mV below its value at rest. The tank frequency rises with both, by 1.6 MHz after the first 2 ns. With the larger tail the overshoot is larger, so trim 8 drifts less. From the old hold the common mode falls from above and partly cancels that rise, which is why its figure reads lower although its start is 156 mV off.

A larger start does not help either. The .ic hold puts its difference across the coil during the operating point, so 0.7 V drives a DC current through the 2 ohm halves and the tank starts at 2.4 V of amplitude. A charge kick of 150 fC across the tank after the operating point (a 6 mA, 25 ps pulse in a copy of top.sp outside the project) starts it at 0.79 V, yet the common mode still dips to 1.811 V and settles over the same 5 ns, and the drift reads 1.58 MHz. The bench keeps the 10 mV start.

Fix: none yet, and the design keeps its core. The remaining term is the common mode of the running tank settling towards its own value, which the core sets (its centre tap network and tail) and a start held at rest cannot anticipate. The next step is on the core, or a run once peakdet is in the library and the trim preset is the code that the sequencer settles on, since trim 8 already meets the figure.
