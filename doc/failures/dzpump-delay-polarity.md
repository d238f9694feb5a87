# dzpump: dead-zone delay of the wrong polarity

The first dead-zone delay followed the ramp node with two inverters, so the delayed copy of the UP-only pulse was high at rest and fell after the ramp. The output gate (the AND of the pulse and its delayed copy) therefore pumped from the start of every pulse and stopped once the delay had run out, which is the opposite of a dead zone. A single UP pulse of 1.5 ns in the dzpump testbench at tt showed this directly.

The ramp node now drives one inverter (4u/2u hv), so the delayed copy rises when the ramp has fallen, and the gate pumps only for the part of the pulse beyond the delay.
