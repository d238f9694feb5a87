# filament-lock

filament-lock is the transmit clock IP of a 32 Gb/s quarter-rate serializer on IHP SG13G2. A sub-sampling PLL locks a 16 GHz npn13G2 LC oscillator to a 500 MHz reference (N = 32), and a CML divide-by-two delivers the 8 GHz I and Q clocks. In lock the detector samples the tank on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop with a dead-zone pump brings the oscillator to the right harmonic and goes quiet near lock. The analog domain runs at 2.5 V and the logic at 1.2 V.

```
 ref_in - refbuf -+------------------> sspd -> gmpump --+
                  +------------------> pfd -> dzpump ---+
                  |                     ^               v
                  |                     |              lpf - vtune -> vco_core + coil
                  |                     |                                 | base nodes
                  |                     |                                 +----------> sspd
                  |                     |                                 v
                  |                     |                               iqdiv - I -+-> cmlbuf -> serializer
                  |                     |                                          +-> cmldiv2 x3 -> cml2cmos -> tspc2 - fb -+-> pfd
                  |                     |                                     - Q -+-> cmlbuf -> serializer                  +-> div8 -> clk_count
                  |                     |                                          +-> cmldiv2 (dummy load)
                  +- div4 -> clk_logic
 controls (1.2 V) -> lsup x8 -> band[3:0], bias_en, vtune_hold, fll_en, ss_en      bias -> every 2.5 V block
```

## Results

Every figure is from the transistor schematics (leaf cells with junction areas and estimated wire loads, the coil as its pi model). Nothing is extracted yet, and the model rows are not built. Figures marked signoff run come from `.ci/run` on clean clones of commits 3409551 and 44611c0, which gave the same figures and ended SIGNOFF OPEN after 32 and 31 min of wall time on 8 cores. Figures marked by hand come from the block benches under `benches/blocks`, run on the netlists of commit ef516b0. The two stretch rows (jitter 1.0 ps, spur -45 dBc) have no bench yet and gate nothing.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Bank low end (GHz) | at most 15.6 | 14.35 | 13.68 | 15.09 | vco bench, signoff run |
| Bank high end (GHz) | at least 16.4 | 17.55 | 16.81 | 18.34 | vco bench, signoff run |
| Band overlap (MHz) | at least 0 | 230.5 | 159.3 | 305.5 | vco bench, signoff run |
| Power (mW) | at most 60 | 44.9 | | | power bench, signoff run |
| Lock drift (ps) | at most 1 | not run whole | not run whole | not run whole | loop bench |

Other figures of the same runs, at tt unless given:

| Figure | Value | Run |
|---|---|---|
| Lock code, vtune for 16 GHz | 6, 1.161 V (slow 3, 1.318 V; fast 10, 1.104 V) | vco bench, signoff run |
| Kvco at the lock code | 427 MHz/V (slow 409, fast 396) | vco bench, signoff run |
| Oscillator pair, largest Vce and Vbc | 1.53 V and 0.14 V (slow 1.42 V and -0.04 V, fast 1.58 V and 0.31 V) | vco bench, signoff run |
| iqdiv clock pair, least Vce | 0.58 V (0.57 V at ss, 2.375 V, -40 C) | iqdiv block bench by hand |
| Sampler slope A_s | 0.324 V/rad (slow 0.229, fast 0.371) | sspd block bench by hand |
| Kss | 4.53 uA/rad | detector block bench by hand |
| Pump window (reference high phase) | 1.016 ns (slow 1.026, fast 1.008) | sspd block bench by hand |
| CPU of the loop bench | 35.6 ms a time point (49,993 points of a 30-cycle run, with other simulations on the machine) | loop bench at tt by hand, one thread |
| Free-running tank in the whole IP, code 6, vtune 1.112 V | 15.897 GHz | phase pass of the loop bench at tt by hand |

Kss came out 37 % above the 3.3 uA/rad that the loop was sized for, after the sampler was reworked for the slow corner, and A_s still falls by 29 % at slow. The bandwidth and phase margin rows wait for the loop model, which will take these gains.

The loop on transistors has not locked yet, and it cannot run whole in continuous integration. 120 cycles at 1.25 ps need about 115 min of CPU a corner, against the 30 min a corner that the verification plan allows, so `signoff run` stops the bench at its 30 min limit and the lock rows stand in `signoff/pending`. The runs so far are in doc/failures/loop-preset-frequency.md and loop-power-up.md: the presets taken from the vco bench leave the whole IP about 100 MHz from 16 GHz, outside the pull-in range, and the operating point of the whole IP converges only at some presets. The behavioural loop locked, with 0.92 ps of drift over its last 10 cycles (make loop-behavioural at an earlier calibration of the behavioural core). The specification's answer for runs over 30 min, a settling run on behavioural oscillator and dividers with ten reference cycles on transistors, is not built yet.

Plots: doc/plots/tuning_curves.png, the 16 bands at tt, drawn by `python -m filament.vco --plot` from the vco bench of the signoff run above (`make tuning-curves` redraws it). `make loop` draws doc/plots/lock_transient.png, which is not committed because no loop run has locked yet.

## Use

The main job runs the closed loop at tt on transistors, 120 cycles whole, and writes its lock transient (about two hours on one core, and it has not locked yet):

    make loop

The tests of the measurement code:

    make test

Both need the machine's ngspice, xschem and the IHP SG13G2 PDK under PDK_ROOT, and Python 3 with the packages in requirements.txt. `.ci/run` installs the packages, builds every netlist, runs the tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

The project is signed off with `signoff`, a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, one xschem schematic a block |
| spice | the top level txpll, the coil model, and behavioural blocks kept as design aids outside the signed-off netlist |
| benches | the vco bench, the stimulus of the whole IP that the loop and power benches use, the behavioural loop, and one bench a block under benches/blocks |
| python/filament | measurement code, the vco bench post-processing, the coil sizing, and the driver of the loop and power benches |
| tests | tests of the measurement code, with their inputs in tests/cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | datasheet, design review, plots and the notes of design failures |

## Departures from the architecture

- vco_core has two ports more than the architecture lists, ct (the coil centre tap, fed through the rppd drop inside vco_core) and vb (the base bias from the bias block).
- The sub-sampling pump window is the reference high phase (1 ns), not a 250 ps pulse, because no circuit in the detector can hold a short pulse to the 3 % that the loop gain budget needs. gm was scaled for Kss near 3.2 uA/rad (it is now 4.53 uA/rad at tt), and the reference duty cycle must be 50 +- 1.5 %.
- The varactor is built of sg13_hv_nmos, since vtune itself can reach either rail when the frequency loop rails, which a thin oxide would not stand.
- The oscillator tail is 2.3 mA, not about 4 mA, because a larger tail takes the pair past Vce 1.6 V or Vbc 0.4 V at the fast corner.
- sspd samples with thin-oxide switches on a 0.2 V level behind its emitter followers, driven at 1.2 V, and only the pump window goes through its fast level shifter. dzpump decides the dead zone at 1.2 V and crosses to 2.5 V as currents, with no voltage level shifter.
- div8 and div4 are ripples of TSPC stages instead of kit flip-flops, and lsup drives its output from the latch node, to keep the closed-loop deck affordable (see doc/failures/loop-simulation-cost.md).
