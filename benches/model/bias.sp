* model bench bias: start of the bias block after bias_en rises at 1.2 V through lsup

* SUPPLIES
vdda vdda 0 {vdd}
vdig vdig 0 {vdig}
ven bias_en 0 pulse(0 {vdig} 20n 100p 100p 1 2)
xls bias_en bias_en_h vdig vdda 0 lsup

xbias bias_en_h vb o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 vdda 0 bias

* CONSUMERS
* Each output sinks into an nMOS diode like the mirrors of the blocks, and vb carries the base-bias
* decoupling of vco_core.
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
xd13 d13 d13 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xcvb vb 0 cap_cmim w=20e-6 l=20e-6 m=1
