* Oscillator core at rest: bias, coil and vco_core with the base-node loads of txpll, reference low

.param vtune0=1.25 code=8 trim=8
.param bit3='floor(code/8)' bit2='floor(code/4)-2*floor(code/8)' bit1='floor(code/2)-2*floor(code/4)' bit0='code-2*floor(code/2)'
.param trim3='floor(trim/8)' trim2='floor(trim/4)-2*floor(trim/8)' trim1='floor(trim/2)-2*floor(trim/4)' trim0='trim-2*floor(trim/2)'

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}

* BIAS
ven bias_en_h 0 {vdd}
xbias bias_en_h vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias
xd3 ib_div3 ib_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd5 ib_dz ib_dz 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

* BANK AND TRIM LEVELS
* The lsup outputs sit at their rails at DC, so sources stand in for them.
vb3 band3_h 0 {bit3*vdd}
vb2 band2_h 0 {bit2*vdd}
vb1 band1_h 0 {bit1*vdd}
vb0 band0_h 0 {bit0*vdd}
vt3 trim3_h 0 {trim3*vdd}
vt2 trim2_h 0 {trim2*vdd}
vt1 trim1_h 0 {trim1*vdd}
vt0 trim0_h 0 {trim0*vdd}

* OSCILLATOR
vtune vtune 0 {vtune0}
xcoil tank_p tank_n ct 0 coil
xvco tank_p tank_n ct base_p base_n vb vtune band3_h band2_h band1_h band0_h trim3_h trim2_h trim1_h trim0_h ib_vco vdda 0 vco_core

* BASE-NODE LOADS
* iqdiv, peakdet and the sspd followers draw base current through the core's base resistors.
xpk base_p base_n amp_high ib_pk vdda vdig 0 peakdet
xiq base_p base_n iq_ip iq_in iq_qp iq_qn ib_iqdiv vdda 0 iqdiv
xbufi iq_ip iq_in out_ip out_in ib_bufi vdda 0 cmlbuf
xbufq iq_qp iq_qn out_qp out_qn ib_bufq vdda 0 cmlbuf
xdiv1 iq_ip iq_in div1_p div1_n ib_div1 vdda 0 cmldiv2
xdivq iq_qp iq_qn divq_p divq_n ib_divq vdda 0 cmldiv2
xdiv2 div1_p div1_n div2_p div2_n ib_div2 vdda 0 cmldiv2

* SAMPLER AND PUMP
vref ref 0 0
vss_en ss_en_h 0 {vdd}
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd
xgm hold_p hold_n pulse ss_en_h vtune ib_gm vdda 0 gmpump

* WIRE LOADS
xwires base_p base_n iq_ip iq_in iq_qp iq_qn 0 0 0 ref vtune pulse hold_p hold_n 0 wires
