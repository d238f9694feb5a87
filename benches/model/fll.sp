* model bench fll: pfd and dzpump, pump charge against the reference lead over fb

.param offset=0

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
ven fll_en 0 {vdd}
vhold vtune_hold 0 0

* BIAS
xbias bias_en vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias
vbias bias_en 0 {vdd}
xd1 ib_vco ib_vco 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd2 ib_iqdiv ib_iqdiv 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd3 ib_bufi ib_bufi 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 ib_bufq ib_bufq 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd5 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd6 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd7 ib_div3 ib_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd8 ib_divq ib_divq 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd9 ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd11 ib_sspd ib_sspd 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd12 ib_gm ib_gm 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd13 ib_pk ib_pk 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

* REF AND FB
* 500 MHz at 1.2 V with 50 ps edges through 200 ohm, as refbuf and tspc2 drive them. The lagging
* input starts one period late, so the pfd settles with the leading input owning the pulse.
vref ref_src 0 pulse(0 {vdig} {2n + (offset < 0 ? 2n : 0)} 50p 50p 0.95n 2n)
rref ref_src ref 200
vfb fb_src 0 pulse(0 {vdig} {2n + offset + (offset > 0 ? 2n : 0)} 50p 50p 0.95n 2n)
rfb fb_src fb 200

* DETECTOR AND PUMP
* vtune is held at vdda/2 by vpump, which reads the pump current.
xpfd ref fb up dn vdig 0 pfd
xdz up dn fll_en vtune_hold vtune ib_dz vdda vdig 0 dzpump
vpump vtune 0 {vdd/2}

* START STATE
* The pfd's dynamic nodes have no DC path, so its idle state is held through the operating point, as in
* the whole-IP stimulus. Without it Newton failed at fast.
.ic v(xpfd.up_n)={vdig} v(xpfd.dn_n)={vdig} v(up)=0 v(dn)=0 v(xpfd.reset)=0
