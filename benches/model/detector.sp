* model bench detector: sspd and gmpump driven at the base amplitude of the IP, charge against phase

.param amp=0.15 tdel=0.3n vt=1.25 fsrc=16G base=1.55

* SUPPLIES
vdd vdda 0 {vdd}
vdig vdig 0 {vdig}
ven bias_en 0 {vdd}

* BIAS
xbias bias_en vb ib_vco ib_iqdiv ib_bufi ib_bufq ib_div1 ib_div2 ib_div3 ib_divq ib_c2c ib_dz ib_sspd ib_gm ib_pk vdda 0 bias
xd1 ib_vco ib_vco 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd2 ib_iqdiv ib_iqdiv 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd3 ib_bufi ib_bufi 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd4 ib_bufq ib_bufq 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd5 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd6 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd7 ib_div3 ib_div3 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd8 ib_divq ib_divq 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd9 ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd10 ib_dz ib_dz 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
xd13 ib_pk ib_pk 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

* BASE NODES
* The amplitude and the mean level that the oscillator runs measure, through 100 ohm
vbp tank_p 0 sin({base} {amp} {fsrc} 0 0 0)
vbn tank_n 0 sin({base} {-amp} {fsrc} 0 0 0)
rbp tank_p base_p 100
rbn tank_n base_n 100

* REFERENCE
* From edge switch_edge on, the edges come shift later, changed over in the low phase before that edge.
.param switch_edge=1e6 shift=0
vearly ref_early 0 pulse(0 {vdig} {tdel} 100p 100p 0.9n 2n)
vlate ref_late 0 pulse(0 {vdig} {tdel+switch_edge*2n+shift} 100p 100p 0.9n 2n)
bsrc ref_src 0 v = time < {tdel+switch_edge*2n-0.5n} ? v(ref_early) : v(ref_late)
rsrc ref_src ref_in 50
xrefbuf ref_in ref vdig 0 refbuf
xload_ref ref 0 cparasitic c=10f

* SUB-SAMPLING PATH
* The pump drives a source at the lock vtune, which reads its charge. The clock pins of pfd and div4
* on ref are the capacitor beside refbuf, and the idle frequency pump is left out, which halves the
* cost of a run.
vss_en ss_en 0 {vdd}
xsspd ref base_p base_n hold_p hold_n pulse ib_sspd vdda vdig 0 sspd
xgm hold_p hold_n pulse ss_en pump ib_gm vdda 0 gmpump
vpump pump 0 {vt}

* WIRE LOADS
xwires base_p base_n 0 0 0 0 0 0 0 ref pump pulse hold_p hold_n 0 wires
