# sspd: sampler gain at the slow corner (open)

At tt the sspd testbench gives A_s = 0.284 V/rad, and the small-signal tracking gain from the base nodes to the hold nodes is 0.56 at 16 GHz (3 dB point 17.4 GHz). At the slow corner (ss, 2.375/1.14 V, 125 C) the same testbench gives A_s = 0.158 V/rad, and the tracking gain is 0.41 with its 3 dB point at 10.4 GHz. This is far outside the 8 % that the loop gain budget allows for A_s.

The transient check of the track phase (4.1 to 4.28 ns, just before the third sample) shows only 3 % of the base swing on the hold nodes at slow, against 51 % at tt. The hold extension chain probably takes most of the 1 ns low phase at this corner, so the hold nodes have little time to acquire. This has not been checked further.

The 3 dB point also sits close to 16 GHz, so every loss of switch drive or follower current shows up in A_s. At the slow corner the thin-oxide switches get only vdig minus 0.3 V of gate drive with slow, hot devices, and the rppd tails give the followers less current. No fix is in place yet. The candidates are a shorter hold extension chain (it must still outlast the pulse delay, 267 ps at slow), a lower sampling level (more switch drive), a wider switch with less fixed hold capacitance, and more follower current. Each must be checked against kT/C and the sspd power.
