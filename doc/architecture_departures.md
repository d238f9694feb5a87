# Departures from the architecture

The design departs from the architecture in the points below. Each point gives its reason, and where a failure note is named, that note carries the runs behind it.

- The sub-sampling pump window is the reference high phase (1 ns), not a 250 ps pulse, because no circuit in the detector can hold a short pulse to the 3 % that the loop gain budget needs. gm was scaled for Kss near 3.2 uA/rad (the model bench reads 3.59 uA/rad at tt in the CI run of 2b86aea), and the reference duty cycle must be 50 +- 1.5 %.
- The varactor is built of sg13_hv_nmos, since vtune itself can reach either rail when the frequency loop rails, which a thin oxide would not stand.
- Each DAC unit of the oscillator tail is steered into the centre tap while its trim bit is low, so the centre-tap resistor carries all 33 units at every code and the pair's crest voltages do not follow the trim (failure note "vco_core: crest Vbc over 0.4 V at the top trim codes at fast").
- vb lies 0.95 V below vdda at tt, as planned, but a quarter of that drop is a PTAT current, so vb moves with the centre tap, whose drop follows the PTAT tail (0.90 V at fast and 0.98 V at slow). With the drop of the Vgs replica alone, the crest Vce at fast passed 1.6 V (failure note "vco_core: crest Vce over 1.6 V at fast with the PTAT tail").
- peakdet takes the common mode for its replica from the base nodes through 25 kohm resistors, because it has no vb port, and its bias output ib_pk is one 25 uA unit, not 100 uA.
- sspd samples with thin-oxide switches on a 0.2 V level behind its emitter followers, driven at 1.2 V, and only the pump window goes through its fast level shifter. dzpump decides the dead zone at 1.2 V and crosses to 2.5 V as currents, with no voltage level shifter.
- A handover that ends without lock counts as a failed attempt at that code, and a second one steps the code like two missed short windows, so a target just beyond the bank ends in FAIL (failure note on the handover loop). bias_en stays high while the reference is lost, since the watchdog runs on the oscillator.
- div8 and div4 are ripples of TSPC stages instead of kit flip-flops, and lsup drives its output from the latch node, to keep the closed-loop deck affordable (failure note "Closed-loop simulation cost").
- Each two-emitter clock transistor of iqdiv is two one-emitter npn13G2 devices in parallel, in the schematic and in the layout, because the kit's npn13G2 cell in sg13g2_pr.gds has one emitter and Magic's own npn generator gives GDS that the kit's DRC deck refuses. LVS merges each pair back into one two-emitter device.
- iqdiv's tail mirrors are four fingers of 12.5 um each and its bias diode one finger of 5 um, where the plan had units of 2.5 um, because Magic extracts every finger as a transistor and twenty fingers a tail made the loop and vco benches a third slower (failure note "Loop: the extracted divider made the loop and vco benches slower").
- The I/Q phase error is the phase of Q's fundamental against I's, the mean of the rising and falling edge errors. The duty-cycle error of each clock is printed beside it and stays outside the row (failure note "iqdiv layout: systematic I/Q error of the first draw").
- The loop model holds the delay from the sample to the centre of the pump's charge, which the model bench measures at each corner (2.2 to 3.4 ns), in place of the plan's half-period hold and pump pole, and gm is set for the transistor loop with that delay (failure note "Loop: the transistor loop's bandwidth above 10.4 MHz at fast").
