* Whole IP at a preset band, vtune and reference phase, with its supplies, controls and loads

.param tdel=2n vtune0=1.25 c10=1.25 code=8 trim=8 tank0=2.0 base0=1.55 kick=10m charge_mid=0 charge_tune=0
.param pk_pr=1.45 pk_c1=1.44 pk_x=0.71 pk_nd=0.89 pk_e=0.81 pk_u=0.72 pk_t=0.83 pk_cm=1.53
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)' bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
.param tbit3='floor(trim/8)' tbit2='floor(trim/4)-2*floor(trim/8)' tbit1='floor(trim/2)-2*floor(trim/4)' tbit0='trim-2*floor(trim/2)'

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}

* REFERENCE
* 50 ohm source with 100 ps edges, high for exactly half the period. The phase pass puts tdel past the
* tank crossings that it measures. From edge step_edge on, the edges come shift later, and the change is
* made in the low phase before that edge. From edge pm_edge on, every edge is also moved late by pm_ps
* times the sum of a sine at pm_f1 and one at pm_f2, each starting from zero in the low phase before that
* edge.
.param step_edge=1e6 shift=0 pm_edge=1e6 pm_ps=0 pm_f1=0 pm_f2=0
.func edge_delay(t) {(t < tdel+step_edge*2n-0.5n ? 0 : shift)
+ + (t < tdel+pm_edge*2n-0.5n ? 0 : pm_ps*1e-12*(sin(2*pi*pm_f1*(t-tdel-pm_edge*2n+0.5n))
+ + sin(2*pi*pm_f2*(t-tdel-pm_edge*2n+0.5n))))}
.func cycle_time(t) {t - 2n*floor(t/2n)}
.func pulse_shape(p) {p < 100p ? p/100p : p < 1n ? 1 : p < 1.1n ? (1.1n-p)/100p : 0}
bsrc ref_src 0 v = time < tdel ? 0 : vdig*pulse_shape(cycle_time(time-tdel-edge_delay(time)))
rsrc ref_src ref_in 50

* CONTROLS
* Locked state: bias on, band and trim preset, frequency loop off and the sampler enabled from the start, so no
* pump enable transient enters the run.
vb3 band3 0 {bit3*vdig}
vb2 band2 0 {bit2*vdig}
vb1 band1 0 {bit1*vdig}
vb0 band0 0 {bit0*vdig}
vt3 trim3 0 {tbit3*vdig}
vt2 trim2 0 {tbit2*vdig}
vt1 trim1 0 {tbit1*vdig}
vt0 trim0 0 {tbit0*vdig}
ven bias_en 0 {vdig}
vhold vtune_hold 0 0
vfll fll_en 0 0
vss_en ss_en 0 {vdig}

xpll ref_in i_p i_n q_p q_n fb clk_count clk_logic amp_high band3 band2 band1 band0 trim3 trim2 trim1 trim0 bias_en vtune_hold fll_en ss_en vdda vdig 0 txpll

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
xload_amp amp_high 0 cparasitic c=10f

* FILTER CHARGE
* A bench current pulse in the first half nanosecond moves the filter from the vtune of the operating
* point. The bench sizes the charge into C1 and into vtune apart, from what each node took in the
* pass before, so both land on the same voltage and R1 carries no current at the end.
ipulse_mid 0 xpll.xlpf.mid pwl(0 0 100p 0 120p {charge_mid/400p} 500p {charge_mid/400p} 520p 0)
ipulse_tune 0 xpll.vtune pwl(0 0 100p 0 120p {charge_tune/400p} 500p {charge_tune/400p} 520p 0)

* START STATE
* The operating point is found with these nodes held and no .nodeset. Holding the tank and base nodes
* at their DC values opens the pair's feedback, so Newton does not fall into a latched state, and the
* 10 mV across the tank starts the oscillator at t = 0. vtune has no DC path with both pumps idle.
.ic v(xpll.vtune)={vtune0} v(xpll.xlpf.mid)={c10}
.ic v(xpll.tank_p)={tank0+kick/2} v(xpll.tank_n)={tank0-kick/2}
.ic v(xpll.base_p)={base0} v(xpll.base_n)={base0}
.ic v(xpll.band3_h)={bit3*vdd} v(xpll.band2_h)={bit2*vdd} v(xpll.band1_h)={bit1*vdd} v(xpll.band0_h)={bit0*vdd}
.ic v(xpll.trim3_h)={tbit3*vdd} v(xpll.trim2_h)={tbit2*vdd} v(xpll.trim1_h)={tbit1*vdd} v(xpll.trim0_h)={tbit0*vdd}
.ic v(xpll.bias_en_h)={vdd} v(xpll.vtune_hold_h)=0 v(xpll.fll_en_h)=0 v(xpll.ss_en_h)={vdd}
* The pfd's dynamic flip-flops keep their idle state on nodes with no DC path, so it is held too.
.ic v(xpll.xpfd.up_n)={vdig} v(xpll.xpfd.dn_n)={vdig} v(xpll.up)=0 v(xpll.dn)=0 v(xpll.xpfd.reset)=0
* peakdet's replica loop and rectifier have a zero-current state, so they are held at the values of the
* core's own operating point.
.ic v(xpll.xpk.pr)={pk_pr} v(xpll.xpk.c1)={pk_c1} v(xpll.xpk.x)={pk_x} v(xpll.xpk.nd)={pk_nd}
.ic v(xpll.xpk.e)={pk_e} v(xpll.xpk.u)={pk_u} v(xpll.xpk.t)={pk_t} v(xpll.xpk.cm)={pk_cm}
