* Centre-tapped tank coil, differential pi model

* L = 450 pH differential (two 225 pH halves to ct), Q = 10 at 16 GHz and 27 C with the substrate
* branches. The half resistance of 2.01 ohm gives that Q together with the 10 fF oxide and 500 ohm
* substrate of each side (python/filament/coil.py). The windings carry the kit's metal TC1 of
* 3.53e-3/K, so Q is 7.6 at 125 C and 12.8 at -40 C.

* A larger L lowers the tank loss 1/Rp until the fixed capacitance of vco_core alone holds the tank
* below 17.4 GHz, at about 550 pH. The tank resistance is also bounded by the crest voltages of the
* pair, which with the 2.3 mA tail allow about 510 pH. L stays at 450 pH, below both, because the
* amplitude grows by a quarter from tt to the fast corner.

.subckt coil tank_p tank_n ct vss
.param lhalf=225p rhalf=2.01 tcmetal=3.53e-3 cox=10f rsub=500

* WINDINGS
lp tank_p np {lhalf}
rp np ct {rhalf} tc1={tcmetal}
ln tank_n nn {lhalf}
rn nn ct {rhalf} tc1={tcmetal}

* SUBSTRATE
coxp tank_p sp {cox}
rsubp sp vss {rsub}
coxn tank_n sn {cox}
rsubn sn vss {rsub}
.ends coil
