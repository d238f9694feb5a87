# vco_core: 4 mA tail overstressed the pair

With a 4 mA tail, a centre-tap drop of 0.5 V and the tank at code 0, the tt transient reached Vce = 1.64 V and Vbc = 0.50 V at the crest, with 0.59 V of tank swing a side. The two crest voltages add up to about twice the tank amplitude plus Vbe, so no centre-tap setting fixes both at that amplitude. The fast corner is worse, since it has more tail current, a higher tank Q and a larger Vbe when cold.

A tail of 2.4 mA with a 225 ohm centre-tap resistor then passed with the emitter-follower stand-in for the sampler, but once the real sspd loaded the base nodes the fast corner reached Vbc = 0.41 V at code 0 and vtune 2.0 V. The tail is now 2.3 mA (23 units of the 100 µA diode) and RCT is about 220 ohm. The VCO bench gives Vce 1.49 V and Vbc 0.19 V at tt, and 1.56 V and 0.33 V at fast, as the largest values over every code and vtune point.
