# vco bench: "The temperature limiting function received NaN"

Every vco bench log at tt, slow and fast carries this message once, just before the first "Starting dynamic gmin stepping" of the run. The stepping then completes and the run goes on. The loop bench logs show it too.

The message comes from ngspice's limiter of the self-heating temperature rise (DEVlimitlog), which the VBIC model of npn13G2 calls because the kit sets selft=1. When a Newton iterate gives a NaN temperature rise, the limiter prints the message once per process, sets the rise to zero and marks the iteration as not converged. It names no device and says nothing about the solution that the search ends with.

We ran the bench's operating point alone with blocks left out (their nets tied to ground through 1 Gohm):

| Blocks in the deck | tt | slow |
| --- | --- | --- |
| all | message | message |
| vco_core and coil, no loads | message | message |
| sspd and gmpump alone | message | message |
| iqdiv alone | none | message |
| bias and lsup alone | none | none |

So every block with HBTs can set it off, and the bias and level shifters alone never do. Newton starts with every node at zero, and its first iterates put large junction voltages on the HBTs whose bases hang on vb. With `option noopiter` (gmin stepping without the plain Newton attempt first) the message went away at tt but not at slow, and the operating point was the same to the printed digits at both corners (vb 1.555732 V at tt and 1.489602 V at slow). Source stepping failed at slow. The deck is therefore left as it was.

The message alone is no reason to void a run. The vco post-processing fails a log in which a figure is missing, garbled or still at its preset, and when such a log also carries the message, the error names it and the first point printed after it.
