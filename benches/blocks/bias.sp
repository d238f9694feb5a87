* bias block testbench: output currents, vb and its load step

* SUPPLIES
vdd vdda 0 {vdd}
ven bias_en 0 {vdd}

* DEVICE UNDER TEST
xbias bias_en vb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 vdda 0 bias

* CONSUMER DIODES
* Each output sinks into an nMOS diode like the ones the consumers mirror from.
v1 o1 d1 0
v2 o2 d2 0
v3 o3 d3 0
v4 o4 d4 0
v5 o5 d5 0
v6 o6 d6 0
v7 o7 d7 0
v8 o8 d8 0
v9 o9 d9 0
v10 o10 d10 0
v11 o11 d11 0
v12 o12 d12 0
v13 o13 d13 0
xd1 d1 d1 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd2 d2 d2 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd3 d3 d3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 d4 d4 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd5 d5 d5 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd6 d6 d6 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd7 d7 d7 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd8 d8 d8 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd9 d9 d9 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd10 d10 d10 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd11 d11 d11 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd12 d12 d12 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd13 d13 d13 0 0 sg13_hv_nmos w=2.5u l=1u ng=1 m=1

* VB LOAD
* Base currents of the VCO and iqdiv pairs, then a 20 uA step, into the VCO decoupling.
iload vb 0 20u
istep vb 0 pwl(0 0 20n 0 21n 20u)
cvb vb 0 1p

.control
set num_threads=1

op
let ib_vco_ua = i(v1) * 1e6
let ib_iqdiv_ua = i(v2) * 1e6
let ib_bufi_ua = i(v3) * 1e6
let ib_bufq_ua = i(v4) * 1e6
let ib_div1_ua = i(v5) * 1e6
let ib_div2_ua = i(v6) * 1e6
let ib_div3_ua = i(v7) * 1e6
let ib_divq_ua = i(v8) * 1e6
let ib_c2c_ua = i(v9) * 1e6
let ib_dz_ua = i(v10) * 1e6
let ib_sspd_ua = i(v11) * 1e6
let ib_gm_ua = i(v12) * 1e6
let ib_pk_ua = i(v13) * 1e6
let vb_v = v(vb)
let vb_drop_v = v(vdda) - v(vb)
let supply_ma = -i(vdd) * 1e3
let power_mw = -i(vdd) * v(vdda) * 1e3
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_iqdiv_ua = $&ib_iqdiv_ua"
echo "ib_bufi_ua = $&ib_bufi_ua"
echo "ib_bufq_ua = $&ib_bufq_ua"
echo "ib_div1_ua = $&ib_div1_ua"
echo "ib_div2_ua = $&ib_div2_ua"
echo "ib_div3_ua = $&ib_div3_ua"
echo "ib_divq_ua = $&ib_divq_ua"
echo "ib_c2c_ua = $&ib_c2c_ua"
echo "ib_dz_ua = $&ib_dz_ua"
echo "ib_sspd_ua = $&ib_sspd_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_pk_ua = $&ib_pk_ua"
echo "vb_v = $&vb_v"
echo "vb_drop_v = $&vb_drop_v"
echo "supply_ma = $&supply_ma"
echo "power_mw = $&power_mw"

* load step on vb, 1 ns steps over 300 ns
tran 1n 300n
meas tran vb_before find v(vb) at=19n
meas tran vb_after find v(vb) at=295n
meas tran vb_low min v(vb) from=20n to=295n
meas tran vb_high max v(vb) from=20n to=295n
let vb_step_mv = (vb_after - vb_before) * 1e3
let vb_dip_mv = (vb_low - vb_before) * 1e3
let vb_overshoot_mv = (vb_high - vb_after) * 1e3
echo "vb_step_mv = $&vb_step_mv"
echo "vb_dip_mv = $&vb_dip_mv"
echo "vb_overshoot_mv = $&vb_overshoot_mv"

* disabled
alter ven dc=0
alter iload dc=0
op
let off_supply_ua = -i(vdd) * 1e6
let off_vb_v = v(vb)
let off_ib_vco_ua = i(v1) * 1e6
echo "off_supply_ua = $&off_supply_ua"
echo "off_vb_v = $&off_vb_v"
echo "off_ib_vco_ua = $&off_ib_vco_ua"

* start-up with the supply and enable ramped from 0 in 10 ns
* Every node starts at zero from the operating point at 0 V. A uic start stops on its first step at some
* corners with the HBTs of the PTAT core.
reset
let supply = v(vdda)
alter @vdd[pulse] = [ 0 $&supply 0 10n 10n 1 2 ]
alter @ven[pulse] = [ 0 $&supply 0 10n 10n 1 2 ]
tran 0.1n 500n
meas tran start_ib_vco find i(v1) at=490n
meas tran start_time when i(v1)=50u rise=1
let start_ib_vco_ua = start_ib_vco * 1e6
let start_time_ns = start_time * 1e9
echo "start_ib_vco_ua = $&start_ib_vco_ua"
echo "start_time_ns = $&start_time_ns"
.endc

.end
