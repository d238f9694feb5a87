# dzpump: dead zone narrows at the slow corner

With the present sizes the dzpump testbench gives a dead zone of 563 ps (UP) and 523 ps (DN) at tt and 414 ps and 409 ps at fast. At slow (ss, 2.375 V, 125 C) it falls to 230 ps for both, and a 400 ps pulse already pumps 134 fC. The dead zone therefore does not track the process in the direction of the hv gate delays. The ramp current comes from the ideal 100 uA bench source, so the ramp itself should not shrink at slow, and the likely cause is the pulse stretch in the hv gate and driver chain after the ramp. This has not been isolated or fixed yet.
