# Current into vtune with both pumps idle

In a 30-cycle run of the first transistor loop, vtune fell 26 mV in 60 ns. That is 0.82 pC on the filter, about 14 uA on average, where the gmpump can deliver at most 0.25 pC in that time. We looked for the path with the hold testbench (benches/hold.sp). It holds every block that touches vtune: sspd and gmpump, pfd and dzpump, the lsup shifters of the controls, bias and lpf. The base nodes sit at rest on the base bias network of vco_core, so the sampler holds no difference, and fb is a copy of the reference through a second refbuf, so UP and DN carry only the pfd reset pulse. vtune starts at the lock vtune of the corner.

A copy of the bench with a 0 V ammeter in each pump's output, run by hand on the schematics, gave these mean currents into vtune over 100 ns (positive into vtune). The dzpump rows are from that copy at vtune 1.36 V. The gmpump rows are the zero-input currents of its block bench at vtune 1.25 V.

| Path | tt | slow | fast |
|---|---|---|---|
| dzpump with fll_en low, off state and vtune_hold switch | -0.7 nA | 1.9 nA | 0.7 nA |
| dzpump with fll_en high, UP and DN inside the dead zone | -74 nA | -144 nA | -100 nA |
| gmpump idle, first schematic | 379 nA | 247 nA | 580 nA |
| gmpump idle, cascoded (e2117cd and 7268836) | 41 nA | 37 nA | 56 nA |
| gmpump enable edge, first schematic (hold testbench by hand) | 78.0 mV fall, about 2.5 pC | | |

No idle path comes near 10 uA. The dzpump's off state and the hold switch stay under 2 nA at every corner, and its dead-zone current is the charge that the pfd reset pulses leave on the pump switches. At slow that current decays from -145 nA over the first 50 ns to -24 nA after 150 ns. The only path of the reported size is the gmpump's enable edge, which sinks tens of microamperes for about 40 ns after ss_en rises (gmpump-enable-collapse.md). The design review's whole-IP run at tt shows the same signature, with vtune falling 71 mV between 24 and 42 ns after the sampler was enabled at 2 ns.

The enable edge is removed by keeping the gmpump's mirrors running, and the idle offset by cascoding them (gmpump-output-offset.md). The hold testbench, signoff sim on 7268836 (schematic), now gives:

| Figure (mV) | tt | slow | fast | Goal |
|---|---|---|---|---|
| vtune drift over 100 ns, handover (fll_en and ss_en high) | -0.22 | 0.33 | -0.18 | |
| vtune drift over 100 ns, locked (fll_en low) | 0.12 | 0.14 | 0.14 | |
| vtune_drift_mv, the larger magnitude | 0.22 | 0.33 | 0.18 | at most 1.0 |
| enable_step_mv | 0.56 | 0.83 | 0.82 | at most 2.0 |

A 4.5 MOhm resistor from vtune to ground (0.30 uA) in a copy of the bench, run by hand at tt, moved both drifts by -0.95 mV, as 0.30 uA on C1 + C2 predicts, so 1 mV over 100 ns is about 0.32 uA.

Note that the handover figure depends on the time step, because it integrates the dead-zone charge of 50 pfd reset pulses. At slow on e2117cd it read 0.43, 0.33 and 0.58 mV with a largest step of 20, 50 and 100 ps. The bench uses 50 ps.
