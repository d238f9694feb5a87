* Whole IP from preset band, vtune and reference phase, with its supplies, controls and loads

.param tdel=0.5n tenable=25n vtune0=1.25 code=8 powered=0
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)' bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'

* SUPPLIES
* Power-up ramps from an operating point with every supply at zero, unless powered=1 for a run whose
* operating point is seeded by .nodeset from a settled power-up. The IP's own operating point has
* latches, an oscillator and a floating vtune in it, and gmin stepping fails on it at some presets.
vdda vdda 0 pwl(0 {powered*vdd} 1n {vdd})
vdig vdig 0 pwl(0 {powered*vdig} 1n {vdig})

* REFERENCE
* 50 ohm source with 100 ps edges, high for exactly half the period
vsrc ref_src 0 pulse(0 {vdig} {tdel} 100p 100p 0.9n 2n)
rsrc ref_src ref_in 50

* CONTROLS
* Locked state: bias on, band preset, frequency loop off and the sampler enabled after start-up.
vb3 band3 0 {bit3*vdig}
vb2 band2 0 {bit2*vdig}
vb1 band1 0 {bit1*vdig}
vb0 band0 0 {bit0*vdig}
ven bias_en 0 {vdig}
vhold vtune_hold 0 0
vfll fll_en 0 0
vss_en ss_en 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdig})

xpll ref_in i_p i_n q_p q_n fb clk_count clk_logic band3 band2 band1 band0 bias_en vtune_hold fll_en ss_en vdda vdig 0 txpll

* SERIALIZER LOAD
* 50 fF clock input behind 200 um of wire on each pin
xwire_ip i_p 0 cparasitic c=20f
xwire_in i_n 0 cparasitic c=20f
xwire_qp q_p 0 cparasitic c=20f
xwire_qn q_n 0 cparasitic c=20f
xpin_ip i_p 0 cparasitic c=50f
xpin_in i_n 0 cparasitic c=50f
xpin_qp q_p 0 cparasitic c=50f
xpin_qn q_n 0 cparasitic c=50f
xload_count clk_count 0 cparasitic c=10f
xload_logic clk_logic 0 cparasitic c=10f

* START STATE
* The loop filter at its preset, since vtune has no DC path while both pumps are off. The oscillator
* starts on its own once the bias is up, from the small imbalance of the power-up.
.ic v(xpll.vtune)={vtune0} v(xpll.xlpf.mid)={vtune0}
