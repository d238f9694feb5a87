v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=hold_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=hold_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=pulse}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ss_en}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vtune}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=1u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, ten units of 10 uA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {one unit, 10 uA for the tails} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdda}
T {tail bias diode, long channel for matching} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=src_p}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdda}
T {tail 20 uA, keeps 2/gm of the pair near 10 % of the degeneration} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=src_n}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
T {matched tail} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M7 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=dp}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=hold_p}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=src_p}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=src_p}
T {pMOS pair, the held level sits near 0.3 V, wide for gm} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 220 0 0 {name=M8 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 250 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=hold_n}
C {lab_pin.sym} 340 190 0 0 {name=l31 lab=src_n}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=src_n}
T {matched pair} 380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 220 0 0 {name=R1 w=0.5e-6 l=52.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 190 0 0 {name=l33 lab=src_p}
C {lab_pin.sym} 640 250 0 0 {name=l34 lab=mid_p}
T {two halves of 26.8 kOhm in 0.5 um rppd, gm = 2/(Rdeg + 2/gm_pair) tracks the lpf resistor; sized for the transistor loop's bandwidth at fast, its delay included} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 220 0 0 {name=R2 w=0.5e-6 l=52.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 190 0 0 {name=l35 lab=mid_n}
C {lab_pin.sym} 960 250 0 0 {name=l36 lab=src_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 220 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l37 lab=mid_p}
C {lab_pin.sym} 1260 220 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1300 250 0 0 {name=l39 lab=mid_n}
C {lab_pin.sym} 1300 220 0 0 {name=l40 lab=vss}
T {window switch, opens the degeneration so no signal current flows outside the window} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 220 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 250 0 0 {name=l41 lab=mid_n}
C {lab_pin.sym} 1580 220 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 1620 190 0 0 {name=l43 lab=mid_p}
C {lab_pin.sym} 1620 220 0 0 {name=l44 lab=vdda}
T {pMOS half of the transmission gate, mid nodes sit near 1.2 V} 1660 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M11 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=dp_low}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=dp}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vss}
T {gate at the top of its cascode, 1 um long so dp settles within a cycle} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 440 0 0 {name=M12 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 0 {name=l49 lab=dn_low}
C {lab_pin.sym} 300 440 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 340 470 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 340 440 0 0 {name=l52 lab=vss}
T {matched diode} 380 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 440 0 0 {name=M13 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 0 {name=l53 lab=sink_low}
C {lab_pin.sym} 620 440 0 0 {name=l54 lab=dp}
C {lab_pin.sym} 660 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 660 440 0 0 {name=l56 lab=vss}
T {sinks I0 - i} 700 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 440 0 0 {name=M14 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 0 {name=l57 lab=pm_low}
C {lab_pin.sym} 940 440 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 980 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 440 0 0 {name=l60 lab=vss}
T {mirror of dn into the pMOS mirror} 1020 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 440 0 0 {name=M15 l=1u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 470 0 0 {name=l61 lab=pm_high}
C {lab_pin.sym} 1260 440 0 0 {name=l62 lab=pm}
C {lab_pin.sym} 1300 410 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1300 440 0 0 {name=l64 lab=vdda}
T {pMOS diode, wide for low Vsd at 2.0 V out, 1 um long so pm settles within a cycle} 1340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 440 0 0 {name=M16 l=1u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=source_high}
C {lab_pin.sym} 1580 440 0 0 {name=l66 lab=pm}
C {lab_pin.sym} 1620 410 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1620 440 0 0 {name=l68 lab=vdda}
T {sources I0 + i} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l81 lab=en_b}
C {lab_pin.sym} 940 660 0 0 {name=l82 lab=pulse}
C {lab_pin.sym} 980 630 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 980 660 0 0 {name=l84 lab=vdda}
T {NAND of pulse and ss_en} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 660 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l85 lab=en_b}
C {lab_pin.sym} 1260 660 0 0 {name=l86 lab=ss_en}
C {lab_pin.sym} 1300 630 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 1300 660 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 660 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=en_b}
C {lab_pin.sym} 1580 660 0 0 {name=l90 lab=pulse}
C {lab_pin.sym} 1620 690 0 0 {name=l91 lab=nand_mid}
C {lab_pin.sym} 1620 660 0 0 {name=l92 lab=vss}
T {minimum hv logic} 1660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l93 lab=nand_mid}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=ss_en}
C {lab_pin.sym} 20 910 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 880 0 0 {name=M24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 910 0 0 {name=l97 lab=en}
C {lab_pin.sym} 300 880 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 340 850 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 340 880 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 880 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 0 {name=l101 lab=en}
C {lab_pin.sym} 620 880 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} 660 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 660 880 0 0 {name=l104 lab=vss}
T {inverter for the nMOS gate of the switch} 700 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 880 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 850 0 0 {name=l113 lab=vtune}
C {lab_pin.sym} 1600 910 0 0 {name=l114 lab=vss}
T {route to the filter, 5 fF} 1660 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l115 lab=hold_p}
C {lab_pin.sym} 0 1130 0 0 {name=l116 lab=vss}
T {2 fF estimates} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l117 lab=hold_n}
C {lab_pin.sym} 320 1130 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l119 lab=pulse}
C {lab_pin.sym} 640 1130 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M26 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=lM26d lab=dp}
C {lab_pin.sym} -20 1320 0 0 {name=lM26g lab=vcn}
C {lab_pin.sym} 20 1350 0 0 {name=lM26s lab=dp_low}
C {lab_pin.sym} 20 1320 0 0 {name=lM26b lab=vss}
T {cascode, holds M11 at the Vds of M13} 60 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1320 0 0 {name=M27 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 0 {name=lM27d lab=dn}
C {lab_pin.sym} 300 1320 0 0 {name=lM27g lab=vcn}
C {lab_pin.sym} 340 1350 0 0 {name=lM27s lab=dn_low}
C {lab_pin.sym} 340 1320 0 0 {name=lM27b lab=vss}
T {matched cascode} 380 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1320 0 0 {name=M28 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 0 {name=lM28d lab=vtune}
C {lab_pin.sym} 620 1320 0 0 {name=lM28g lab=vcn}
C {lab_pin.sym} 660 1350 0 0 {name=lM28s lab=sink_low}
C {lab_pin.sym} 660 1320 0 0 {name=lM28b lab=vss}
T {output cascode, sink offset independent of vtune} 700 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1320 0 0 {name=M29 l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 0 {name=lM29d lab=pm}
C {lab_pin.sym} 940 1320 0 0 {name=lM29g lab=vcn}
C {lab_pin.sym} 980 1350 0 0 {name=lM29s lab=pm_low}
C {lab_pin.sym} 980 1320 0 0 {name=lM29b lab=vss}
T {matched cascode} 1020 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1320 0 0 {name=M30 l=0.45u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1350 0 0 {name=lM30d lab=pm}
C {lab_pin.sym} 1260 1320 0 0 {name=lM30g lab=vcp}
C {lab_pin.sym} 1300 1290 0 0 {name=lM30s lab=pm_high}
C {lab_pin.sym} 1300 1320 0 0 {name=lM30b lab=vdda}
T {pMOS cascode} 1340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1320 0 0 {name=M31 l=0.45u w=32u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=lM31d lab=vtune}
C {lab_pin.sym} 1580 1320 0 0 {name=lM31g lab=vcp}
C {lab_pin.sym} 1620 1290 0 0 {name=lM31s lab=source_high}
C {lab_pin.sym} 1620 1320 0 0 {name=lM31b lab=vdda}
T {output cascode, source offset independent of vtune} 1660 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=M32 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=lM32d lab=vcn}
C {lab_pin.sym} -20 1540 0 0 {name=lM32g lab=pb}
C {lab_pin.sym} 20 1510 0 0 {name=lM32s lab=vdda}
C {lab_pin.sym} 20 1540 0 0 {name=lM32b lab=vdda}
T {one tail unit, 10 uA} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1540 0 0 {name=M33 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 0 {name=lM33d lab=vcn}
C {lab_pin.sym} 300 1540 0 0 {name=lM33g lab=vcn}
C {lab_pin.sym} 340 1570 0 0 {name=lM33s lab=vcn_low}
C {lab_pin.sym} 340 1540 0 0 {name=lM33b lab=vss}
T {half width at half current} 380 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1510 0 0 {name=lR3a lab=vcn_low}
C {lab_pin.sym} 640 1570 0 0 {name=lR3b lab=vss}
T {25 kOhm, puts the nMOS mirrors near 0.25 V Vds} 700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1540 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 0 {name=lM34d lab=vcp}
C {lab_pin.sym} 940 1540 0 0 {name=lM34g lab=ibias}
C {lab_pin.sym} 980 1570 0 0 {name=lM34s lab=vss}
C {lab_pin.sym} 980 1540 0 0 {name=lM34b lab=vss}
T {one ibias unit, 10 uA} 1020 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1540 0 0 {name=M35 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=lM35d lab=vcp}
C {lab_pin.sym} 1260 1540 0 0 {name=lM35g lab=vcp}
C {lab_pin.sym} 1300 1510 0 0 {name=lM35s lab=vcp_high}
C {lab_pin.sym} 1300 1540 0 0 {name=lM35b lab=vdda}
T {half width at half current} 1340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1540 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1510 0 0 {name=lR4a lab=vdda}
C {lab_pin.sym} 1600 1570 0 0 {name=lR4b lab=vcp_high}
T {20 kOhm, keeps 2.0 V out in compliance at 2.375 V} 1660 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=M36 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=lM36d lab=mid_p}
C {lab_pin.sym} -20 1760 0 0 {name=lM36g lab=en_b}
C {lab_pin.sym} 20 1790 0 0 {name=lM36s lab=src_p}
C {lab_pin.sym} 20 1760 0 0 {name=lM36b lab=vss}
T {weak, holds each midpoint on its source node while the window is shut} 60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1760 0 0 {name=M37 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1730 0 0 {name=lM37d lab=mid_n}
C {lab_pin.sym} 300 1760 0 0 {name=lM37g lab=en_b}
C {lab_pin.sym} 340 1790 0 0 {name=lM37s lab=src_n}
C {lab_pin.sym} 340 1760 0 0 {name=lM37b lab=vss}
T {matched} 380 1800 0 0 0.2 0.2 {}
