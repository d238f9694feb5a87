# Hold bench: operating point at the slow-and-cold crossing

The hold bench at slowcold (ss, 2.375 V, -40 °C, `make crossings` on 059b166) gave no value: the operating point of its first transient failed after dynamic and true gmin stepping and source stepping, with ngspice naming the PTAT core's npn (xbias.xqp1). The other three crossings and tt, slow and fast converged.

| Attempt | Result at slowcold |
| --- | --- |
| `.option rshunt=1e9`, as in the loop and model benches | failed, now at the sampler's follower (xsspd.xq1) |
| rshunt, base nodes left free | converged |
| rshunt and `gmin=1e-10`, base nodes held at vb | converged |
| `itl1=1000 gminsteps=20 srcsteps=20` | failed at xbias.xqp1 |

## Cause

The bench holds the base nodes at vb through the operating point, because at fast it failed with the sampler's followers free, and it has the pfd's dynamic nodes with no DC path. On the slow process at -40 °C Newton then fails in the bias core or in the followers.

## Fix

The bench keeps its hold of the base nodes and sets `.option rshunt=1e9 gmin=1e-10`. Both leak under 1 nA at vtune, a few microvolts over the bench's 100 ns. With them the bench reads 0.009 mV of drift and a 0.418 mV enable step at slowcold, and 0.069 and 0.742 mV at tt against 0.08 and 0.752 mV without them (signoff sim on 4d466e9 and on 32510ad).
