# Transistor oscillator in the behavioural loop ran off frequency

With the behavioural detector and pump, the transistor vco_core (with the bias block, code 6, vtune preset 1.112 V) did not lock in the behavioural loop bench at tt. The tank ended at 16.36 GHz and the edge error ramped by about 44 ps a cycle for the whole run (make loop-behavioural SWAP=vco_core).

Cause: in that bench the base nodes carry only the behavioural detector, which loads nothing, so the core runs without the iqdiv and sspd loads that take a third of its base amplitude and set its frequency. The 1.112 V preset comes from the vco bench with those loads, so the free-running tank was far outside the pull-in range of about 8 MHz.

Fix: none in the behavioural bench. A transistor oscillator is only tried with its real loads, which is what the whole-IP loop bench does. The swap of the detector and pump was started and stopped unfinished to free the machine for the whole-IP run.
