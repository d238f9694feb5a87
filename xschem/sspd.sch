v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=base_p}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=base_n}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=hold_p}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=hold_n}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=pulse}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vdig}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 100 uA into the vcm resistor} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
T {2 kOhm, vcm = 0.2 V, low enough for switch drive at the slow corner, the held level settles near 0.25 V} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 640 30 0 0 {name=l8 lab=vss}
T {vcm decoupling, 0.2 pF} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=e_p}
C {lab_pin.sym} 960 30 0 0 {name=l10 lab=vss}
T {follower tail, about 0.7 mA, a resistor keeps the emitter node light} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R7 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l11 lab=e_n}
C {lab_pin.sym} 1280 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=col}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=e_p}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {emitter follower, isolates the tank from the sampler, two emitters halve rb and re} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=col}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=e_n}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R3 w=2e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 190 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 320 250 0 0 {name=l22 lab=col}
T {0.6 V collector drop at 1.4 mA keeps Vce under 1.6 V} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 220 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l23 lab=col}
C {lab_pin.sym} 640 250 0 0 {name=l24 lab=vss}
T {collector decoupling, 0.6 pF} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 190 0 0 {name=l25 lab=e_p}
C {lab_pin.sym} 960 250 0 0 {name=l26 lab=s_p}
T {coupling into the 0.3 V sampling level, 0.15 pF} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 220 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l27 lab=e_n}
C {lab_pin.sym} 1280 250 0 0 {name=l28 lab=s_n}
C {sg13g2_pr/rppd.sym} 1600 220 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 190 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1600 250 0 0 {name=l30 lab=s_p}
T {20 kOhm, 3 ns with the coupling capacitor} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 0 470 0 0 {name=l32 lab=s_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l33 lab=s_p}
C {lab_pin.sym} 300 440 0 0 {name=l34 lab=trk}
C {lab_pin.sym} 340 470 0 0 {name=l35 lab=hold_p}
C {lab_pin.sym} 340 440 0 0 {name=l36 lab=vss}
T {thin-oxide switch, gate swings 0 to vdig, signal at 0.3 V} 380 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l37 lab=s_n}
C {lab_pin.sym} 620 440 0 0 {name=l38 lab=trk}
C {lab_pin.sym} 660 470 0 0 {name=l39 lab=hold_n}
C {lab_pin.sym} 660 440 0 0 {name=l40 lab=vss}
T {matched to M4} 700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l45 lab=nor_mid}
C {lab_pin.sym} 1580 440 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1620 410 0 0 {name=l47 lab=vdig}
C {lab_pin.sym} 1620 440 0 0 {name=l48 lab=vdig}
T {NOR of ref and refd, ref input on the fast side} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l49 lab=trk}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=refd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=nor_mid}
C {lab_pin.sym} 20 660 0 0 {name=l52 lab=vdig}
T {series pMOS twice the nMOS width} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 660 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l53 lab=trk}
C {lab_pin.sym} 300 660 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 340 690 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 340 660 0 0 {name=l56 lab=vss}
T {sampling edge pull-down, wide for a fast trk fall at the slow corner} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 660 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l57 lab=trk}
C {lab_pin.sym} 620 660 0 0 {name=l58 lab=refd}
C {lab_pin.sym} 660 690 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 660 660 0 0 {name=l60 lab=vss}
T {matched to M8 for the end of hold} 700 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=M10 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 940 660 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 980 630 0 0 {name=l63 lab=vdig}
C {lab_pin.sym} 980 660 0 0 {name=l64 lab=vdig}
T {hold extension, long-channel inverters, about 0.4 ns} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 660 0 0 {name=M11 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 1260 660 0 0 {name=l66 lab=ref}
C {lab_pin.sym} 1300 690 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1300 660 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 660 0 0 {name=M12 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 1580 660 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 1620 630 0 0 {name=l71 lab=vdig}
C {lab_pin.sym} 1620 660 0 0 {name=l72 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M13 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l73 lab=d2}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=d1}
C {lab_pin.sym} 20 910 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 880 0 0 {name=M14 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 0 {name=l77 lab=d3}
C {lab_pin.sym} 300 880 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 340 850 0 0 {name=l79 lab=vdig}
C {lab_pin.sym} 340 880 0 0 {name=l80 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=M15 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 0 {name=l81 lab=d3}
C {lab_pin.sym} 620 880 0 0 {name=l82 lab=d2}
C {lab_pin.sym} 660 910 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 660 880 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 880 0 0 {name=M16 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 910 0 0 {name=l85 lab=refd}
C {lab_pin.sym} 940 880 0 0 {name=l86 lab=d3}
C {lab_pin.sym} 980 850 0 0 {name=l87 lab=vdig}
C {lab_pin.sym} 980 880 0 0 {name=l88 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 880 0 0 {name=M17 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l89 lab=refd}
C {lab_pin.sym} 1260 880 0 0 {name=l90 lab=d3}
C {lab_pin.sym} 1300 910 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1300 880 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 0 {name=l93 lab=ref}
C {lab_pin.sym} 1600 910 0 0 {name=l94 lab=x}
T {ref edge coupled into the 2.5 V domain, 0.1 pF} 1660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R6 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l95 lab=y}
C {lab_pin.sym} 0 1130 0 0 {name=l96 lab=x}
T {50 kOhm self-bias, x settles to the mean of y} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1100 0 0 {name=M22 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1130 0 0 {name=l97 lab=y}
C {lab_pin.sym} 300 1100 0 0 {name=l98 lab=x}
C {lab_pin.sym} 340 1070 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 340 1100 0 0 {name=l100 lab=vdda}
T {p:n 4:1 puts the trip point near vdda/2} 380 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1100 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l101 lab=y}
C {lab_pin.sym} 620 1100 0 0 {name=l102 lab=x}
C {lab_pin.sym} 660 1130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 660 1100 0 0 {name=l104 lab=vss}
T {weak nMOS, trip near vdda/2} 700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1100 0 0 {name=M24 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1130 0 0 {name=l105 lab=pulse}
C {lab_pin.sym} 940 1100 0 0 {name=l106 lab=y}
C {lab_pin.sym} 980 1070 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 980 1100 0 0 {name=l108 lab=vdda}
T {second stage drives pulse and its route} 1020 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1100 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l109 lab=pulse}
C {lab_pin.sym} 1260 1100 0 0 {name=l110 lab=y}
C {lab_pin.sym} 1300 1130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1300 1100 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l113 lab=e_p}
C {lab_pin.sym} 1600 1130 0 0 {name=l114 lab=vss}
T {3 fF estimates, s_p and s_n include the MIM bottom plates} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1290 0 0 {name=l115 lab=s_p}
C {lab_pin.sym} 0 1350 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1320 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 320 1290 0 0 {name=l117 lab=s_n}
C {lab_pin.sym} 320 1350 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1320 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1290 0 0 {name=l119 lab=e_n}
C {lab_pin.sym} 640 1350 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1320 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 1290 0 0 {name=l121 lab=hold_p}
C {lab_pin.sym} 960 1350 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1320 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 0 {name=l123 lab=hold_n}
C {lab_pin.sym} 1280 1350 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1320 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1290 0 0 {name=l125 lab=base_p}
C {lab_pin.sym} 1600 1350 0 0 {name=l126 lab=vss}
T {route from the tank, 5 fF} 1660 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l127 lab=base_n}
C {lab_pin.sym} 0 1570 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1540 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l129 lab=pulse}
C {lab_pin.sym} 320 1570 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1540 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1510 0 0 {name=l131 lab=trk}
C {lab_pin.sym} 640 1570 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1540 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 0 {name=l133 lab=hold_p}
C {lab_pin.sym} 940 1540 0 0 {name=l134 lab=trk_b}
C {lab_pin.sym} 980 1570 0 0 {name=l135 lab=hold_p}
C {lab_pin.sym} 980 1540 0 0 {name=l136 lab=vss}
T {half-size dummy takes back the switch channel charge, so the held level stays near vcm} 1020 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1540 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 0 {name=l137 lab=hold_n}
C {lab_pin.sym} 1260 1540 0 0 {name=l138 lab=trk_b}
C {lab_pin.sym} 1300 1570 0 0 {name=l139 lab=hold_n}
C {lab_pin.sym} 1300 1540 0 0 {name=l140 lab=vss}
T {hold capacitance is the pump gate, switches and route, about 23 fF, kT/C near 0.5 mV} 1340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l141 lab=trk_b}
C {lab_pin.sym} 1580 1540 0 0 {name=l142 lab=trk}
C {lab_pin.sym} 1620 1510 0 0 {name=l143 lab=vdig}
C {lab_pin.sym} 1620 1540 0 0 {name=l144 lab=vdig}
T {trk_b follows the sampling edge by one gate delay} 1660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l145 lab=trk_b}
C {lab_pin.sym} -20 1760 0 0 {name=l146 lab=trk}
C {lab_pin.sym} 20 1790 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l148 lab=vss}
