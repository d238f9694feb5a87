# sspd: emitter follower tails

With hv nMOS mirror tails (six 10/0.5 um units at 0.6 mA), the drain capacitance loaded the emitter node. In track mode the followers slewed on the falling half of the 16 GHz wave, and the emitter swing dropped from 0.44 to about 0.38 V peak to peak. More tail current helped only a little. A mirror small enough to keep the node light has no headroom, because the emitter trough sits near 0.45 V.

The tails are now rppd resistors of about 1 kOhm. The emitter level, vb minus Vbe, stays near 0.7 V at every corner, so the current holds within the resistor spread. The ibias input now sets the 0.3 V sampling level through its diode and a 3 kOhm resistor.
