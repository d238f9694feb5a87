v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=up}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=dn}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=fll_en}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vtune_hold}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vtune}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=vdig}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=up_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdig}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdig}
T {lv inverters square the pfd edges and give both phases} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNIU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=up_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=up}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPIU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=up_t}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=up_n}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=vdig}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MNIU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 lab=up_t}
C {lab_pin.sym} 180 150 0 0 {name=l14 lab=up_n}
C {lab_pin.sym} 220 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPID1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=dn_n}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=vdig}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNID1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l21 lab=dn_n}
C {lab_pin.sym} -20 550 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPID2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=dn_t}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=dn_n}
C {lab_pin.sym} 220 370 0 1 {name=l27 lab=vdig}
C {lab_pin.sym} 220 400 0 1 {name=l28 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MNID2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l29 lab=dn_t}
C {lab_pin.sym} 180 550 0 0 {name=l30 lab=dn_n}
C {lab_pin.sym} 220 580 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 550 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPLU1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=su_n}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=su}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdda}
T {3u: the falling output edge must end within 200 ps, yet the nmos must win at 1.14 V gate drive} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPLU2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l37 lab=su}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=su_n}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MNLU1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l41 lab=su_n}
C {lab_pin.sym} 580 150 0 0 {name=l42 lab=up_t}
C {lab_pin.sym} 620 180 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l44 lab=vss}
T {16u: pulls down fast with only vdig on the gate} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MNLU2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l45 lab=su}
C {lab_pin.sym} 780 150 0 0 {name=l46 lab=up_n}
C {lab_pin.sym} 820 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPOU1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l49 lab=ups}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=su_n}
C {lab_pin.sym} 1020 -30 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=vdda}
T {taken from the side that the nmos pulls down, the fast edge on a rising input} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MNOU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l53 lab=ups}
C {lab_pin.sym} 980 150 0 0 {name=l54 lab=su_n}
C {lab_pin.sym} 1020 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPOU2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=ups_n}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=ups}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MNOU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l61 lab=ups_n}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=ups}
C {lab_pin.sym} 1220 180 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPLD1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l65 lab=sd_n}
C {lab_pin.sym} 580 400 0 0 {name=l66 lab=sd}
C {lab_pin.sym} 620 370 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 620 400 0 1 {name=l68 lab=vdda}
T {3u: the falling output edge must end within 200 ps, yet the nmos must win at 1.14 V gate drive} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPLD2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l69 lab=sd}
C {lab_pin.sym} 780 400 0 0 {name=l70 lab=sd_n}
C {lab_pin.sym} 820 370 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 820 400 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 550 0 0 {name=MNLD1 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l73 lab=sd_n}
C {lab_pin.sym} 580 550 0 0 {name=l74 lab=dn_t}
C {lab_pin.sym} 620 580 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l76 lab=vss}
T {16u: pulls down fast with only vdig on the gate} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 550 0 0 {name=MNLD2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l77 lab=sd}
C {lab_pin.sym} 780 550 0 0 {name=l78 lab=dn_n}
C {lab_pin.sym} 820 580 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 550 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPOD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l81 lab=dns}
C {lab_pin.sym} 980 400 0 0 {name=l82 lab=sd_n}
C {lab_pin.sym} 1020 370 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1020 400 0 1 {name=l84 lab=vdda}
T {taken from the side that the nmos pulls down, the fast edge on a rising input} 1040 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 550 0 0 {name=MNOD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l85 lab=dns}
C {lab_pin.sym} 980 550 0 0 {name=l86 lab=sd_n}
C {lab_pin.sym} 1020 580 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 550 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPOD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l89 lab=dns_n}
C {lab_pin.sym} 1180 400 0 0 {name=l90 lab=dns}
C {lab_pin.sym} 1220 370 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=MNOD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l93 lab=dns_n}
C {lab_pin.sym} 1180 550 0 0 {name=l94 lab=dns}
C {lab_pin.sym} 1220 580 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPXUa l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l97 lab=mxu}
C {lab_pin.sym} 1580 0 0 0 {name=l98 lab=ups_n}
C {lab_pin.sym} 1620 -30 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=vdda}
T {NOR of the inverted UP and DN gives UP and not DN, so the common reset pulse cancels} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MPXUb l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 180 0 1 {name=l101 lab=only_up}
C {lab_pin.sym} 1580 150 0 0 {name=l102 lab=dns}
C {lab_pin.sym} 1620 120 0 1 {name=l103 lab=mxu}
C {lab_pin.sym} 1620 150 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNXUa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l105 lab=only_up}
C {lab_pin.sym} 1580 300 0 0 {name=l106 lab=ups_n}
C {lab_pin.sym} 1620 330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MNXUb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l109 lab=only_up}
C {lab_pin.sym} 1780 300 0 0 {name=l110 lab=dns}
C {lab_pin.sym} 1820 330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=MPXDa l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l113 lab=mxd}
C {lab_pin.sym} 1580 500 0 0 {name=l114 lab=dns_n}
C {lab_pin.sym} 1620 470 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 1620 500 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 650 0 0 {name=MPXDb l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 680 0 1 {name=l117 lab=only_dn}
C {lab_pin.sym} 1580 650 0 0 {name=l118 lab=ups}
C {lab_pin.sym} 1620 620 0 1 {name=l119 lab=mxd}
C {lab_pin.sym} 1620 650 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MNXDa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l121 lab=only_dn}
C {lab_pin.sym} 1580 800 0 0 {name=l122 lab=dns_n}
C {lab_pin.sym} 1620 830 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNXDb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l125 lab=only_dn}
C {lab_pin.sym} 1780 800 0 0 {name=l126 lab=ups}
C {lab_pin.sym} 1820 830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPRU l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l129 lab=ramp_u}
C {lab_pin.sym} 2080 0 0 0 {name=l130 lab=only_up}
C {lab_pin.sym} 2120 -30 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 2120 0 0 1 {name=l132 lab=vdda}
T {2u: fast reset of the ramp when the pulse ends} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=MNRU l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l133 lab=ramp_u}
C {lab_pin.sym} 2080 150 0 0 {name=l134 lab=only_up}
C {lab_pin.sym} 2120 180 0 1 {name=l135 lab=rsu}
C {lab_pin.sym} 2120 150 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MNIU l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l137 lab=rsu}
C {lab_pin.sym} 2080 300 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 2120 330 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l140 lab=vss}
T {three mirror units, 150 uA ramp current} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 150 0 0 {name=CRU model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 120 0 0 {name=l141 lab=ramp_u}
C {lab_pin.sym} 2300 180 0 0 {name=l142 lab=vss}
T {2 x 2 um MIM, 6 fF: with about 10 fF of gates and junctions, 150 uA reaches the inverter threshold in about 170 ps} 2340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MPQU l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l143 lab=only_up_d}
C {lab_pin.sym} 2480 0 0 0 {name=l144 lab=ramp_u}
C {lab_pin.sym} 2520 -30 0 1 {name=l145 lab=vdda}
C {lab_pin.sym} 2520 0 0 1 {name=l146 lab=vdda}
T {one inverter, so the delayed copy rises when the ramp falls} 2540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 150 0 0 {name=MNQU l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l147 lab=only_up_d}
C {lab_pin.sym} 2480 150 0 0 {name=l148 lab=ramp_u}
C {lab_pin.sym} 2520 180 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2520 150 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MPRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l151 lab=ramp_d}
C {lab_pin.sym} 2080 500 0 0 {name=l152 lab=only_dn}
C {lab_pin.sym} 2120 470 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 2120 500 0 1 {name=l154 lab=vdda}
T {2u: fast reset of the ramp when the pulse ends} 2140 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 650 0 0 {name=MNRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 620 0 1 {name=l155 lab=ramp_d}
C {lab_pin.sym} 2080 650 0 0 {name=l156 lab=only_dn}
C {lab_pin.sym} 2120 680 0 1 {name=l157 lab=rsd}
C {lab_pin.sym} 2120 650 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNID l=1u w=10u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l159 lab=rsd}
C {lab_pin.sym} 2080 800 0 0 {name=l160 lab=ibias}
C {lab_pin.sym} 2120 830 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l162 lab=vss}
T {three mirror units, 150 uA ramp current} 2140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 650 0 0 {name=CRD model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 620 0 0 {name=l163 lab=ramp_d}
C {lab_pin.sym} 2300 680 0 0 {name=l164 lab=vss}
T {2 x 2 um MIM, 6 fF: with about 10 fF of gates and junctions, 150 uA reaches the inverter threshold in about 170 ps} 2340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MPQD l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l165 lab=only_dn_d}
C {lab_pin.sym} 2480 500 0 0 {name=l166 lab=ramp_d}
C {lab_pin.sym} 2520 470 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 2520 500 0 1 {name=l168 lab=vdda}
T {one inverter, so the delayed copy rises when the ramp falls} 2540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 650 0 0 {name=MNQD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 620 0 1 {name=l169 lab=only_dn_d}
C {lab_pin.sym} 2480 650 0 0 {name=l170 lab=ramp_d}
C {lab_pin.sym} 2520 680 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2520 650 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MPGUa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l173 lab=gate_up_n}
C {lab_pin.sym} 3180 0 0 0 {name=l174 lab=only_up}
C {lab_pin.sym} 3220 -30 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 3220 0 0 1 {name=l176 lab=vdda}
T {3u pmos: the pump must stop within a gate delay of the pulse end} 3240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 0 0 0 {name=MPGUb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 30 0 1 {name=l177 lab=gate_up_n}
C {lab_pin.sym} 3380 0 0 0 {name=l178 lab=only_up_d}
C {lab_pin.sym} 3420 -30 0 1 {name=l179 lab=vdda}
C {lab_pin.sym} 3420 0 0 1 {name=l180 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MPGUc l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l181 lab=gate_up_n}
C {lab_pin.sym} 3580 0 0 0 {name=l182 lab=fll_en}
C {lab_pin.sym} 3620 -30 0 1 {name=l183 lab=vdda}
C {lab_pin.sym} 3620 0 0 1 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 150 0 0 {name=MNGUa l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l185 lab=gate_up_n}
C {lab_pin.sym} 3180 150 0 0 {name=l186 lab=only_up}
C {lab_pin.sym} 3220 180 0 1 {name=l187 lab=ngu1}
C {lab_pin.sym} 3220 150 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 300 0 0 {name=MNGUb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l189 lab=ngu1}
C {lab_pin.sym} 3180 300 0 0 {name=l190 lab=only_up_d}
C {lab_pin.sym} 3220 330 0 1 {name=l191 lab=ngu2}
C {lab_pin.sym} 3220 300 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 450 0 0 {name=MNGUc l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 420 0 1 {name=l193 lab=ngu2}
C {lab_pin.sym} 3180 450 0 0 {name=l194 lab=fll_en}
C {lab_pin.sym} 3220 480 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3220 450 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MPGU1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 30 0 1 {name=l197 lab=gate_up}
C {lab_pin.sym} 3880 0 0 0 {name=l198 lab=gate_up_n}
C {lab_pin.sym} 3920 -30 0 1 {name=l199 lab=vdda}
C {lab_pin.sym} 3920 0 0 1 {name=l200 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 150 0 0 {name=MNGU1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 120 0 1 {name=l201 lab=gate_up}
C {lab_pin.sym} 3880 150 0 0 {name=l202 lab=gate_up_n}
C {lab_pin.sym} 3920 180 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3920 150 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 0 0 0 {name=MPGU2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 30 0 1 {name=l205 lab=pump_up_n}
C {lab_pin.sym} 4080 0 0 0 {name=l206 lab=gate_up}
C {lab_pin.sym} 4120 -30 0 1 {name=l207 lab=vdda}
C {lab_pin.sym} 4120 0 0 1 {name=l208 lab=vdda}
T {drives the 30u UP switch gate} 4140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 150 0 0 {name=MNGU2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 120 0 1 {name=l209 lab=pump_up_n}
C {lab_pin.sym} 4080 150 0 0 {name=l210 lab=gate_up}
C {lab_pin.sym} 4120 180 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 4120 150 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 700 0 0 {name=MPGDa l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 730 0 1 {name=l213 lab=pump_dn_n}
C {lab_pin.sym} 3180 700 0 0 {name=l214 lab=only_dn}
C {lab_pin.sym} 3220 670 0 1 {name=l215 lab=vdda}
C {lab_pin.sym} 3220 700 0 1 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 700 0 0 {name=MPGDb l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 730 0 1 {name=l217 lab=pump_dn_n}
C {lab_pin.sym} 3380 700 0 0 {name=l218 lab=only_dn_d}
C {lab_pin.sym} 3420 670 0 1 {name=l219 lab=vdda}
C {lab_pin.sym} 3420 700 0 1 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 700 0 0 {name=MPGDc l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 730 0 1 {name=l221 lab=pump_dn_n}
C {lab_pin.sym} 3580 700 0 0 {name=l222 lab=fll_en}
C {lab_pin.sym} 3620 670 0 1 {name=l223 lab=vdda}
C {lab_pin.sym} 3620 700 0 1 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 850 0 0 {name=MNGDa l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 820 0 1 {name=l225 lab=pump_dn_n}
C {lab_pin.sym} 3180 850 0 0 {name=l226 lab=only_dn}
C {lab_pin.sym} 3220 880 0 1 {name=l227 lab=ngd1}
C {lab_pin.sym} 3220 850 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1000 0 0 {name=MNGDb l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 970 0 1 {name=l229 lab=ngd1}
C {lab_pin.sym} 3180 1000 0 0 {name=l230 lab=only_dn_d}
C {lab_pin.sym} 3220 1030 0 1 {name=l231 lab=ngd2}
C {lab_pin.sym} 3220 1000 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1150 0 0 {name=MNGDc l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1120 0 1 {name=l233 lab=ngd2}
C {lab_pin.sym} 3180 1150 0 0 {name=l234 lab=fll_en}
C {lab_pin.sym} 3220 1180 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 3220 1150 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 700 0 0 {name=MPGD l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 730 0 1 {name=l237 lab=pump_dn}
C {lab_pin.sym} 3880 700 0 0 {name=l238 lab=pump_dn_n}
C {lab_pin.sym} 3920 670 0 1 {name=l239 lab=vdda}
C {lab_pin.sym} 3920 700 0 1 {name=l240 lab=vdda}
T {drives the 10u DN switch gate} 3940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 850 0 0 {name=MNGD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 820 0 1 {name=l241 lab=pump_dn}
C {lab_pin.sym} 3880 850 0 0 {name=l242 lab=pump_dn_n}
C {lab_pin.sym} 3920 880 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 3920 850 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNB l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l245 lab=ibias}
C {lab_pin.sym} -20 1200 0 0 {name=l246 lab=ibias}
C {lab_pin.sym} 20 1230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l248 lab=vss}
T {diode of the 100 uA input, two 10u/1u units} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1350 0 0 {name=MNM l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l249 lab=mir}
C {lab_pin.sym} 280 1350 0 0 {name=l250 lab=ibias}
C {lab_pin.sym} 320 1380 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 320 1350 0 1 {name=l252 lab=vss}
T {one unit, 50 uA into the pmos diode} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=MNE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l253 lab=vbp}
C {lab_pin.sym} 280 1200 0 0 {name=l254 lab=fll_en}
C {lab_pin.sym} 320 1230 0 1 {name=l255 lab=mir}
C {lab_pin.sym} 320 1200 0 1 {name=l256 lab=vss}
T {fll_en gate: no pmos mirror current while the pump is off} 340 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MPB l=0.5u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l257 lab=vbp}
C {lab_pin.sym} 280 1000 0 0 {name=l258 lab=vbp}
C {lab_pin.sym} 320 970 0 1 {name=l259 lab=vdda}
C {lab_pin.sym} 320 1000 0 1 {name=l260 lab=vdda}
T {pmos diode, 50 uA} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MPS l=0.5u w=15u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1030 0 1 {name=l261 lab=xu}
C {lab_pin.sym} 680 1000 0 0 {name=l262 lab=vbp}
C {lab_pin.sym} 720 970 0 1 {name=l263 lab=vdda}
C {lab_pin.sym} 720 1000 0 1 {name=l264 lab=vdda}
T {four diode units, 200 uA UP} 740 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1150 0 0 {name=MPW l=0.45u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1180 0 1 {name=l265 lab=vtune}
C {lab_pin.sym} 680 1150 0 0 {name=l266 lab=pump_up_n}
C {lab_pin.sym} 720 1120 0 1 {name=l267 lab=xu}
C {lab_pin.sym} 720 1150 0 1 {name=l268 lab=vdda}
T {30u UP switch, about 0.1 V drop at 200 uA} 740 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1350 0 0 {name=MNW l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1320 0 1 {name=l269 lab=vtune}
C {lab_pin.sym} 680 1350 0 0 {name=l270 lab=pump_dn}
C {lab_pin.sym} 720 1380 0 1 {name=l271 lab=xd}
C {lab_pin.sym} 720 1350 0 1 {name=l272 lab=vss}
T {10u DN switch, about 0.1 V drop at vtune 0.5 V} 740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MNS l=1u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l273 lab=xd}
C {lab_pin.sym} 680 1500 0 0 {name=l274 lab=ibias}
C {lab_pin.sym} 720 1530 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 720 1500 0 1 {name=l276 lab=vss}
T {four mirror units, 200 uA DN} 740 1490 0 0 0.2 0.2 {}
T {Icp 200 uA: 1 % of 16 GHz is 160 MHz, 0.4 V of vtune at 400 MHz/V. While cycles slip the pump is on about half the time,} 900 1050 0 0 0.2 0.2 {}
T {so 31.8 pF x 0.4 V / 100 uA = 0.13 us, and the linear tail has Icp R1 Kvco / (2 pi N) = 200u x 4k x 400M / 32 = 1e7 rad/s,} 900 1075 0 0 0.2 0.2 {}
T {a 0.1 us time constant. Both fit in the 0.5 us of FLL settling.} 900 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MPHI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l277 lab=hold_n}
C {lab_pin.sym} 1480 1200 0 0 {name=l278 lab=vtune_hold}
C {lab_pin.sym} 1520 1170 0 1 {name=l279 lab=vdda}
C {lab_pin.sym} 1520 1200 0 1 {name=l280 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1350 0 0 {name=MNHI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1320 0 1 {name=l281 lab=hold_n}
C {lab_pin.sym} 1480 1350 0 0 {name=l282 lab=vtune_hold}
C {lab_pin.sym} 1520 1380 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1520 1350 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1200 0 0 {name=MPH l=0.45u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1230 0 1 {name=l285 lab=htop}
C {lab_pin.sym} 1880 1200 0 0 {name=l286 lab=hold_n}
C {lab_pin.sym} 1920 1170 0 1 {name=l287 lab=vdda}
C {lab_pin.sym} 1920 1200 0 1 {name=l288 lab=vdda}
T {60u: about 60 ohm on, matched to MNH} 1940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1350 0 0 {name=RH1 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1320 0 0 {name=l289 lab=htop}
C {lab_pin.sym} 2100 1380 0 0 {name=l290 lab=vtune}
T {1.87 kohm: 1 kohm Thevenin with the switches, 0.63 mA only while holding} 2140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1550 0 0 {name=RH2 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1520 0 0 {name=l291 lab=vtune}
C {lab_pin.sym} 2100 1580 0 0 {name=l292 lab=hbot}
T {same as RH1} 2140 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1700 0 0 {name=MNH l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 1 {name=l293 lab=hbot}
C {lab_pin.sym} 1880 1700 0 0 {name=l294 lab=vtune_hold}
C {lab_pin.sym} 1920 1730 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1920 1700 0 1 {name=l296 lab=vss}
T {12u: about 60 ohm on} 1940 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l297 lab=up}
C {lab_pin.sym} 0 2030 0 0 {name=l298 lab=vss}
T {UP route from pfd, about 50 um} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2000 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1970 0 0 {name=l299 lab=dn}
C {lab_pin.sym} 200 2030 0 0 {name=l300 lab=vss}
T {DN route from pfd, about 50 um} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2000 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1970 0 0 {name=l301 lab=vtune}
C {lab_pin.sym} 400 2030 0 0 {name=l302 lab=vss}
T {vtune route to lpf, about 100 um} 440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2000 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l303 lab=ibias}
C {lab_pin.sym} 600 2030 0 0 {name=l304 lab=vss}
T {ibias route from bias, about 50 um} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l305 lab=only_up}
C {lab_pin.sym} 800 2030 0 0 {name=l306 lab=vss}
T {difference net to gate and delay} 840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l307 lab=only_dn}
C {lab_pin.sym} 1000 2030 0 0 {name=l308 lab=vss}
T {difference net to gate and delay} 1040 2040 0 0 0.2 0.2 {}
