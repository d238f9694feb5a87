v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=clk}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vdig}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
T {TSPC flip-flop, stage 3 output fed back to stage 1, toggles on every rising clk} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdig}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdig}
T {2u: x must rise through two pmos within half a 1.5 GHz period} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=x}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdig}
T {2u, same as MP1} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {0.5u: single device, light load on q} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=y}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=vdig}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vdig}
T {1.5u precharge of y in the low phase} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
T {1u: two-high stack evaluates y} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=n2}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
T {1u, matches MN2} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l25 lab=q}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=y}
C {lab_pin.sym} 620 -130 0 1 {name=l27 lab=vdig}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdig}
T {2u: drives q high against the feedback and buffer gates} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=n3}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
T {1u: two-high stack pulls q low} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 580 100 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l36 lab=vss}
T {1u, matches MN4} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 880 -100 0 0 {name=l38 lab=q}
C {lab_pin.sym} 920 -130 0 1 {name=l39 lab=vdig}
C {lab_pin.sym} 920 -100 0 1 {name=l40 lab=vdig}
T {1u: small first inverter keeps the dynamic node q light} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=q}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
T {0.5u} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1220 -130 0 1 {name=l47 lab=vdig}
C {lab_pin.sym} 1220 -100 0 1 {name=l48 lab=vdig}
T {4u: fb edge into pfd, div8 and about 20 fF of wire} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1220 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
T {2u} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 0 330 0 0 {name=l54 lab=vss}
T {clk route from cml2cmos, about 30 um} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l55 lab=out}
C {lab_pin.sym} 600 330 0 0 {name=l56 lab=vss}
T {fb route to pfd and div8, about 100 um} 640 340 0 0 0.2 0.2 {}
