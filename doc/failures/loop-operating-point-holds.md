# Operating point with the tank and base nodes held

The loop bench now finds the whole IP's operating point with vtune, the lsup outputs, the tank nodes (10 mV apart) and the base nodes held by .ic, with ss_en high and no .nodeset. The first free-running pass at tt (code 6, vtune 1.353 V, tank 2.0 V and base 1.55 V) converged and ran at 15.98891 GHz. The bench then moved the holds to the mean centre tap and base bias of that running pass (1.9924 V and 1.5478 V) and the next pass, at vtune 1.379 V, failed: gmin stepping, source stepping and the transient operating point all failed, and ngspice named the oscillator pair after "The temperature limiting function received NaN".

We ran the operating point alone (a 2.5 ps transient) at tt to find what it depends on:

- From the settled means (1.9924 V and 1.5478 V) it failed at every vtune tried, 1.30 to 1.40 V in 20 mV steps.
- From the round design values (tank 2.0 V, base 1.55 V) it converged at every vtune from 1.31 to 1.41 V in 10 mV steps and failed at 1.29, 1.30, 1.42, 1.45 and 1.50 V.
- With gmpump removed from the deck, three of the six settled-mean cases converged. With sspd and gmpump removed, the case failed again.
- Holding also the emitters of the oscillator pair, the iqdiv clock pairs and the sspd followers one Vbe below the bases helped two cases and not a third.
- No simulator setting helped on the failing case: `.option sparse`, gmin 1e-11, rshunt 1e12, 50 gmin and source steps, itl1 500, or the transient operating point (optran) with steps from 10 ps to 1 ns, with and without a supply ramp.

Cause, in part: Newton starts with every free node at zero while the held base nodes sit at about 1.55 V, so the first iterations put large forward bias on the HBT junctions next to them and the self-heating node of an HBT goes to NaN. Whether Newton recovers depends on the whole deck, so the outcome changes with the values of the holds. gmpump, whose output mirrors meet at the held vtune, makes it worse.

Fix: the holds stay at the round values of the design (centre tap 0.5 V and base bias 0.95 V below vdda) and are never refined, and the band preset puts vtune for 16 GHz inside the window where the operating point converged. The free-running passes at tt stay inside 1.31 to 1.41 V. Slow and fast have not been mapped this way, and the finding on gmpump belongs with its enable rework, where its mirrors stay biased while ss_en is low.

## Slow and fast

With those round holds the operating point failed at slow (code 3) and at fast (code 10) at every vtune from 1.05 to 1.55 V, eight values each, with every node at NaN when Newton gave up. It still failed at both corners with gmpump and dzpump removed from the deck. A power-up from zero supplies (uic, 1 ns ramp, filter charged by a bench current pulse) ran, but after 25 ns at slow the base nodes sat at 0.47 V and the tank had not started, since the bias follower takes about 100 ns to settle, and 100 ns at the loop's step would cost more than the lock run itself.

Bisection at slow (vtune 1.487 V, gmpump and dzpump out, `.option rshunt=1e9` added to reconnect the nodes that a removed block leaves floating) converged with the divider chain out, with refbuf, div4, pfd and sspd out, with pfd alone out, with tspc2 and div8 alone out, with sspd alone out and with refbuf and div4 alone out. The control case, the whole IP with nothing removed and only rshunt=1e9, converged too, at slow (1.487 V) and at fast (1.344 V). The earlier trial with rshunt=1e12 had been at tt on the settled-mean holds.

Cause: the latches and dynamic nodes of the 1.2 V dividers and the PFD have no DC path in some of their states, and a 1 GOhm shunt from every node to ground gives Newton one. Its current is negligible beside every current of the design (1.4 nA on vtune, 4 uV over 100 ns on the filter).

Fix: the loop and power benches run with `.option rshunt=1e9`. At slow the free-running passes reached 15.99981 GHz at vtune 1.43410 V in three passes, and at fast 15.99977 GHz at 1.34527 V in two.
