* Sub-sampling loop on behavioural oscillator, detector and pump, a design aid run by hand at tt
* make loop-behavioural runs it. SWAP="gmpump sspd vco_core" swaps those instances for their transistor
* cells, one at a time, which is how the transistor loop was brought up.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../spice/coil.lib
.include ../build/xschem/lpf.spice
.include ../build/xschem/refbuf.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/vco_core.spice
.include ../build/xschem/sspd.spice
.include ../build/xschem/gmpump.spice
.include ../spice/behavioural/vco_core.sp
.include ../spice/behavioural/sspd.sp
.include ../spice/behavioural/gmpump.sp
.param vdd=2.5 vdig=1.2 tdel=0.5n

vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vsrc ref_src 0 pulse(0 {vdig} {tdel} 100p 100p 0.9n 2n)
rsrc ref_src ref_in 50
ven bias_en 0 {vdd}
xbias bias_en vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias
vss_en ss_en 0 pwl(0 0 6n 0 6.1n {vdd})
vb3 band3 0 0
vb2 band2 0 {vdd}
vb1 band1 0 {vdd}
vb0 band0 0 0

xrefbuf ref_in ref vdig 0 refbuf
xcoil tank_p tank_n ct 0 coil
xvco tank_p tank_n ct base_p base_n vb vtune band3 band2 band1 band0 0 0 0 0 ib_vco vdda 0 vco_core_behavioural
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd_behavioural
xgm hold_p hold_n pulse ss_en vtune ib_gm vdda 0 gmpump_behavioural
xlpf vtune 0 lpf

.ic v(vtune)=1.112 v(xlpf.mid)=1.112 v(tank_p)=2.1
.control
set num_threads=1
tran 1.25p 246n 0 1.25p
write loop_behavioural.raw v(tank_p) v(tank_n) v(ref) v(vtune)
.endc
.end
