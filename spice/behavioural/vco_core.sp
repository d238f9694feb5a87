* Behavioural oscillator core with the ports of vco_core, a design aid outside the signed-off netlist
* The real coil model closes the tank. The core adds the fixed and tuning capacitance, a limiting
* negative conductance and the base nodes as scaled copies of the tank voltage.

.subckt vco_core_behavioural tank_p tank_n ct base_p base_n vb vtune band3 band2 band1 band0 trim3 trim2 trim1 trim0 ibias vdda vss
.param cfix=194.8f cband=3f kvar=11f vmid=1.25 gneg=4m vlim=0.3 abase=0.5

* CENTRE TAP
rct vdda ct 220

* TANK CAPACITANCE
* Bank bits add capacitance, so code 15 is the lowest band.
cfixed tank_p tank_n {cfix}
bband tank_p tank_n I = '(8*cband*(v(band3)>1.25) + 4*cband*(v(band2)>1.25) + 2*cband*(v(band1)>1.25) + cband*(v(band0)>1.25))*ddt(v(tank_p)-v(tank_n))'
bvar tank_p tank_n I = '(kvar*(vmid-v(vtune)))*ddt(v(tank_p)-v(tank_n))'

* NEGATIVE CONDUCTANCE
bneg tank_p tank_n I = '-gneg*vlim*tanh((v(tank_p)-v(tank_n))/vlim)'

* BASE NODES
ebp base_p vss vol = 'v(vb) + abase*(v(tank_p)-v(tank_n))/2'
ebn base_n vss vol = 'v(vb) - abase*(v(tank_p)-v(tank_n))/2'
.ends vco_core_behavioural
