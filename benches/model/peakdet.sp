* model bench peakdet: trip of the amplitude comparator on 16 GHz base nodes

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
ven bias_en 0 {vdd}
xbias bias_en vb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 ib_pk vdda 0 bias
iload vb 0 20u
cvb vb 0 1p

* BASE NODES
* env sets the amplitude a side. The control section alters it between stops of one transient.
venv env 0 dc 0
bsp sp vb v = v(env) * sin(2 * pi * 16e9 * time)
bsn sn vb v = -v(env) * sin(2 * pi * 16e9 * time)
rsp sp base_p 100
rsn sn base_n 100

xpk base_p base_n amp_high ib_pk vdda vdig 0 peakdet
xload_amp amp_high 0 cparasitic c=10f
