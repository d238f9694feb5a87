# dzpump: latch shifter too slow for the UP switch

After the logic moved to 1.2 V, the first version still drove the gate of the pMOS UP switch from a cross-coupled hv latch, set by the 1.2 V pump pulse and reset by DN. At tt the switch gate took 400 ps to fall, because the 8u hv nMOS with vdig on its gate fought the latch pMOS, and about 750 ps to rise again after DN, since the reset needed a pull-down and then a pull-up in series. The dzpump testbench gave a dead zone of 744 ps for UP against 585 ps for DN.

The UP current now comes from a 1:1 pMOS mirror whose diode is fed by the shared nMOS sink through a cascode. The pulse crosses to 2.5 V as a current, so neither edge waits for a latch.
