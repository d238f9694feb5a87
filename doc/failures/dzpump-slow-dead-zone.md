# dzpump: dead zone narrows at the slow corner

The pump of the first pass shifted UP and DN to 2.5 V at the input and built the difference logic, the ramp and the gates from hv devices. At slow (ss, 2.375 V, 125 C) the dzpump testbench gave a dead zone of 230 ps for UP and DN, against 563 ps and 523 ps at tt.

Probing the internal nodes with a 400 ps UP lead found the cause in the level shifters. With only vdig on the gates of the hv nMOS pulldowns, the shifted edges came about 400 ps late at tt and 700 ps late at slow. At slow the shifted DN pulse of the common pfd reset (about 450 ps) came out as a runt of about 1.2 V that never switched the difference gate. The common part of UP and DN therefore no longer cancelled, and the UP-only pulse grew by the reset width, which is what shrank the measured dead zone.

The pump now decides the dead zone in the 1.2 V domain. The difference, the ramp and its threshold use lv devices, and the pulses cross to 2.5 V as currents through cascodes at vdig, so no level shifter sits in front of the dead zone. The dzpump testbench gives 567/511 ps (UP/DN) at tt, 592/548 ps at slow and 530/468 ps at fast.
