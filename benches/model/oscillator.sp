* model bench oscillator: vco_core loaded as in txpll, with the reference path and both pumps

.param vt=1.25 b3=0 b2=0 b1=0 b0=0 trim=8 tdel=1n
.param t3='floor(trim/8)' t2='floor(trim/4)-2*floor(trim/8)' t1='floor(trim/2)-2*floor(trim/4)' t0='trim-2*floor(trim/2)'

* SUPPLIES
vdd vdda 0 {vdd}
vdig vdig 0 {vdig}
ven bias_en 0 {vdd}

* BIAS
xbias bias_en vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias
xd3 ib_div3 ib_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

* BANK AND TRIM CONTROLS
vband3 band3 0 {b3*vdig}
vband2 band2 0 {b2*vdig}
vband1 band1 0 {b1*vdig}
vband0 band0 0 {b0*vdig}
xls_band3 band3 band3_h vdig vdda 0 lsup
xls_band2 band2 band2_h vdig vdda 0 lsup
xls_band1 band1 band1_h vdig vdda 0 lsup
xls_band0 band0 band0_h vdig vdda 0 lsup
vtrim3 trim3 0 {t3*vdig}
vtrim2 trim2 0 {t2*vdig}
vtrim1 trim1 0 {t1*vdig}
vtrim0 trim0 0 {t0*vdig}
xls_trim3 trim3 trim3_h vdig vdda 0 lsup
xls_trim2 trim2 trim2_h vdig vdda 0 lsup
xls_trim1 trim1 trim1_h vdig vdda 0 lsup
xls_trim0 trim0 trim0_h vdig vdda 0 lsup

* OSCILLATOR
* The pumps drive a source of their own at the vtune level, since with them on the vtune source the
* operating point failed for code 0 at tt. Both sources hold the same voltage, so the tank sees no change.
vtune vtune 0 {vt}
vpump pump 0 {vt}
xcoil tank_p tank_n ct 0 coil
xvco tank_p tank_n ct base_p base_n vb vtune band3_h band2_h band1_h band0_h trim3_h trim2_h trim1_h trim0_h ib_vco vdda 0 vco_core

* Charge of 75 fC across the tank starts the oscillation near its final amplitude.
ikick tank_p tank_n pulse(0 3m 0 5p 5p 20p 1)

* BASE-NODE LOADS
xpk base_p base_n amp_high ib_pk vdda vdig 0 peakdet
xload_amp amp_high 0 cparasitic c=10f
xiq base_p base_n iq_ip iq_in iq_qp iq_qn ib_iqdiv vdda 0 iqdiv
xbufi iq_ip iq_in out_ip out_in ib_bufi vdda 0 cmlbuf
xbufq iq_qp iq_qn out_qp out_qn ib_bufq vdda 0 cmlbuf
xdiv1 iq_ip iq_in div1_p div1_n ib_div1 vdda 0 cmldiv2
xdivq iq_qp iq_qn divq_p divq_n ib_divq vdda 0 cmldiv2
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdda 0 cmldiv2
xser_ip out_ip 0 cparasitic c=70f
xser_in out_in 0 cparasitic c=70f
xser_qp out_qp 0 cparasitic c=70f
xser_qn out_qn 0 cparasitic c=70f

* REFERENCE
* 50 ohm source with 100 ps edges, high for half the period, into refbuf and every block on ref
vsrc ref_src 0 pulse(0 {vdig} {tdel} 100p 100p 0.9n 2n)
rsrc ref_src ref_in 50
xrefbuf ref_in ref vdig 0 refbuf
xdiv4 ref clk_logic vdig 0 div4
xload_logic clk_logic 0 cparasitic c=10f

* SUB-SAMPLING PATH
vss_en ss_en 0 {vdd}
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd
xgm hold_p hold_n pulse ss_en pump ib_gm vdda 0 gmpump

* FREQUENCY PATH, IDLE
* fb is low, so the pfd holds UP after the first edge, and fll_en low keeps the pump off.
xpfd ref 0 up dn vdig 0 pfd
vfll fll_en 0 0
vhold vtune_hold 0 0
xdz up dn fll_en vtune_hold pump ib_dz vdda vdig 0 dzpump

* CONVERGENCE
* 1 Gohm from every node gives the dynamic nodes of div4 and pfd a DC path, as in the loop bench. Without
* it the operating point failed at three of the six points at the slow-and-cold crossing.
.option rshunt=1e9

* WIRE LOADS
xwires base_p base_n iq_ip iq_in iq_qp iq_qn 0 0 0 ref vtune pulse hold_p hold_n 0 wires
