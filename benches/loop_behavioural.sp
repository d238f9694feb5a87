* Sub-sampling loop on behavioural oscillator, detector and pump, a design aid run by hand at tt
* make loop-behavioural runs it. Swapping one instance at a time for its transistor cell is how
* the transistor loop was brought up.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../spice/coil.lib
.include ../build/xschem/lpf.spice
.include ../build/xschem/refbuf.spice
.include ../spice/behavioural/vco_core.sp
.include ../spice/behavioural/sspd.sp
.include ../spice/behavioural/gmpump.sp
.param vdd=2.5 vdig=1.2 tdel=0.5n

vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
vsrc ref_src 0 pulse(0 {vdig} {tdel} 100p 100p 0.9n 2n)
rsrc ref_src ref_in 50
vb vb 0 {vdd-0.95}
vss_en ss_en 0 pwl(0 0 6n 0 6.1n {vdd})
vcode band 0 0

xrefbuf ref_in ref vdig 0 refbuf
xcoil tank_p tank_n ct 0 coil
xvco tank_p tank_n ct base_p base_n vb vtune band band band band 0 vdda 0 vco_core_behavioural
xsspd ref base_p base_n hold_p hold_n pulse 0 vdda vdig 0 sspd_behavioural
xgm hold_p hold_n pulse ss_en vtune 0 vdda 0 gmpump_behavioural
xlpf vtune 0 lpf

.ic v(vtune)=1.25 v(tank_p)=2.4
.control
set num_threads=1
tran 1.25p 246n 0 1.25p
write loop_behavioural.raw v(tank_p) v(tank_n) v(ref) v(vtune)
.endc
.end
