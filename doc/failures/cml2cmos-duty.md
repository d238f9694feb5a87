# cml2cmos: duty cycle at the cold end

The first cml2cmos had two identical slicer chains, each an AC-coupled inverter biased from a shorted replica, with the output taken from one chain and a dummy driver on the other. Measured in the cml2cmos testbench after the coupling caps had settled, its duty cycle was 50.6 % at tt but 52.9 % with ss models at 2.375 V, 1.14 V and -40 C. The single-ended chain turns every difference between its rising and falling delays into duty error, and at the slow, cold end the lv pMOS is weakest.

A weak cross-coupled inverter pair (0.3 um and 0.6 um wide) now ties the two slicer outputs, so each side's crossing is pulled to the other's and the rise and fall delays average out. The duty cycle is now 50.3 % at tt and 51.0 % at the cold end. A pair twice as wide (0.6 um and 1.2 um) gave 50.1 % at tt but stopped toggling at the cold end, because its hysteresis exceeded the slicer input, so the weaker pair was kept.
