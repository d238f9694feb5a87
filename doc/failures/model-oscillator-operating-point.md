# Model bench: oscillator operating point with the pumps on vtune

The oscillator runs of the model bench load vco_core as txpll does, with sspd, gmpump, pfd and dzpump on their nodes and vtune held by a source. A first version gave the pumps a second source at the vtune level, so that the varactor current stayed out of a pump charge that the runs then measured. When the pump charge moved to the detector runs, the pumps were put back on the vtune source to match txpll. At tt the operating point then failed for code 0 at vtune 1.25 V (dynamic and true gmin stepping and source stepping all failed, with the oscillator pair named), while codes 6 at 1.258 V and 1.458 V converged. The run stopped after 130 CPU-s.

The pumps are back on their own source at the same voltage, which converged at every code and corner. The tank sees the same vtune either way.
