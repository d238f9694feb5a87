# vco_core: first tank ran far above the band

The first core had only the pair, the base loads, a bank of 18 fF units and three varactor groups, about 97 fF differential at code 0. With the 450 pH coil it oscillated at 25.6 GHz with 1.6 V of differential swing.

The bank and varactor were resized for the band (about 5 fF differential a bank step, about 9 fF/V of varactor), four varactor groups now sit 0.35 V apart, and a fixed capacitor CF across the tank brings code 0 to 17.4 GHz. The bank switches were later doubled to 108 µm a unit, which raised the Q of the lowest bands at the slow corner, and CF shrank to 33 fF to make room for their off capacitance. The ac run of the core gives 184 fF at code 0 (vtune 2.0 V) and 272 fF at code 15 (vtune 0.5 V) at tt.
