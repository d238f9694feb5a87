v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=up}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdig}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
T {UP stage, set by the ref edge} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPFU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=up_feed}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdig}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdig}
T {1u arm charge, ref low} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPGU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=up_arm}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=up_feed}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdig}
T {1u, off in reset} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNAU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=up_arm}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {1u arm clear} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPCU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=up_n}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=up_arm}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=vdig}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vdig}
T {2u up_n precharge} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNCU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=up_n}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 420 -70 0 1 {name=l19 lab=up_stack}
C {lab_pin.sym} 420 -100 0 1 {name=l20 lab=vss}
T {2u ref edge} 440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNSU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=up_stack}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=up_arm}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
T {2u armed foot} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPOU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l25 lab=up}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=up_n}
C {lab_pin.sym} 820 -230 0 1 {name=l27 lab=vdig}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=vdig}
T {4u output into dzpump} 840 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNOU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=up}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=up_n}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {2u output} 840 -10 0 0 0.2 0.2 {}
T {DN stage, set by the fb edge} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l33 lab=dn_feed}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 1220 -230 0 1 {name=l35 lab=vdig}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=vdig}
T {1u arm charge, fb low} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l37 lab=dn_arm}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=reset}
C {lab_pin.sym} 1220 -130 0 1 {name=l39 lab=dn_feed}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vdig}
T {1u, off in reset} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=dn_arm}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vss}
T {1u arm clear} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPCD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l45 lab=dn_n}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 lab=dn_arm}
C {lab_pin.sym} 1620 -230 0 1 {name=l47 lab=vdig}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=vdig}
T {2u dn_n precharge} 1640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MNCD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l49 lab=dn_n}
C {lab_pin.sym} 1580 -100 0 0 {name=l50 lab=fb}
C {lab_pin.sym} 1620 -70 0 1 {name=l51 lab=dn_stack}
C {lab_pin.sym} 1620 -100 0 1 {name=l52 lab=vss}
T {2u fb edge} 1640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 lab=dn_stack}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=dn_arm}
C {lab_pin.sym} 1620 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=vss}
T {2u armed foot} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPOD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1980 -200 0 0 {name=l58 lab=dn_n}
C {lab_pin.sym} 2020 -230 0 1 {name=l59 lab=vdig}
C {lab_pin.sym} 2020 -200 0 1 {name=l60 lab=vdig}
T {4u output into dzpump} 2040 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNOD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=dn_n}
C {lab_pin.sym} 2020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l64 lab=vss}
T {2u output} 2040 -10 0 0 0.2 0.2 {}
T {Reset} 0 200 0 0 0.3 0.3 {}
T {Reset is taken from the NOR with no delay after it, because an inverter pair there added 160 ps of blind time at slow. The stage whose input is still high keeps its arm low until that input falls, so it needs no longer pulse.} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l65 lab=reset_mid}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=up_n}
C {lab_pin.sym} 20 270 0 1 {name=l67 lab=vdig}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=vdig}
T {4u series pair, fast reset rise} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l69 lab=reset}
C {lab_pin.sym} -20 400 0 0 {name=l70 lab=dn_n}
C {lab_pin.sym} 20 370 0 1 {name=l71 lab=reset_mid}
C {lab_pin.sym} 20 400 0 1 {name=l72 lab=vdig}
T {4u} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l73 lab=reset}
C {lab_pin.sym} -20 500 0 0 {name=l74 lab=up_n}
C {lab_pin.sym} 20 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l76 lab=vss}
T {1u reset release} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l77 lab=reset}
C {lab_pin.sym} 380 500 0 0 {name=l78 lab=dn_n}
C {lab_pin.sym} 420 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l80 lab=vss}
T {1u} 440 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 770 0 0 {name=l81 lab=ref}
C {lab_pin.sym} -300 830 0 0 {name=l82 lab=vss}
T {ref route from refbuf, about 50 um} -260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 770 0 0 {name=l83 lab=fb}
C {lab_pin.sym} -100 830 0 0 {name=l84 lab=vss}
T {fb route from tspc2, about 50 um} -60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l85 lab=up}
C {lab_pin.sym} 100 830 0 0 {name=l86 lab=vss}
T {UP route to dzpump, about 50 um} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l87 lab=dn}
C {lab_pin.sym} 300 830 0 0 {name=l88 lab=vss}
T {DN route to dzpump, about 50 um} 340 840 0 0 0.2 0.2 {}
