# sspd: thick-oxide sampling switches

The first sampler put sg13_hv_nmos switches straight on the follower emitters (about 0.7 V) and drove their gates from a 2.5 V inverter chain behind an AC-coupled level shifter. In track mode the hold nodes followed only about half of the emitter swing at 16 GHz. The switch's own resistance and junction and gate capacitance give an RC near 8 ps at 1.8 V of gate drive, and widening the switch does not change it. The sampling edge also came about 330 ps after ref with a 60 ps fall, because the hv inverters are slow.

We now AC-couple the emitters through 0.15 pF onto a 0.3 V sampling level and sample with sg13_lv_nmos switches whose gates swing 0 to vdig. The sampling edge stays in the 1.2 V domain (about 35 ps after ref). The hv level shifter now only makes the pump window.
