# dzpump: MIM ramp capacitor widened the corner spread

With a cap_cmim ramp capacitor, the time from the leading pfd edge to the pump gate was 584 ps at tt, 686 ps at slow and 494 ps at fast (one run per corner on a 1 ns UP and a 1 ns DN lead). The ramp slope varied by about 12 %. The MIM follows the cap corner (+10 % at slow, -10 % at fast), which adds to the longer gate delays at slow and the shorter ones at fast. The dzpump testbench gave 335 ps for DN at fast in one sizing, below the 400 ps floor.

The ramp capacitor is now an lv nMOS gate, which is in inversion over the ramp range. Its charge over 0.4 to 1.2 V is 5 % lower at slow and 6 % higher at fast, so it works against the gate delays. The same run with a 3u x 2u gate then gave 531, 562 and 506 ps, and the final 3u x 1.6u gate is scaled from it.
