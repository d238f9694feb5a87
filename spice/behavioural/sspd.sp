* Behavioural sub-sampling detector with the ports of sspd, a design aid outside the signed-off netlist
* Tracks the differential base voltage while ref is low and holds it while ref is high. The RC of the
* track phase stands for the real sampler's bandwidth.

.subckt sspd_behavioural ref base_p base_n hold_p hold_n pulse ibias vdda vdig vss
.param ron=200 chold=100f

* Held level near 0.3 V, as the transistor sampler's
ebuffer_p follow_p vss vol = 'v(base_p) - v(vdda) + 1.25'
ebuffer_n follow_n vss vol = 'v(base_n) - v(vdda) + 1.25'
strack_p follow_p hold_p ref vss track
strack_n follow_n hold_n ref vss track
chold_p hold_p vss {chold}
chold_n hold_n vss {chold}
.model track sw vt=0.6 vh=0.01 ron=1e12 roff={ron}

* PUMP WINDOW
epulse pulse vss vol = 'v(ref) > 0.6 ? v(vdda) : 0'
.ends sspd_behavioural
