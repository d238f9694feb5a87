v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdig}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of the 100 uA input, two 50 uA units} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {preamplifier tail, 200 uA} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=amp_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {pair takes the CML level directly} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=amp_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {same as Q1} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=amp_p}
T {0.5 x 3.6 um, 2 kohm, 0.4 V swing keeps Vbc under 0.4 V} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R2 w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=amp_n}
T {same as R1} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=C1 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=amp_p}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=gate_p}
T {coupling cap, about 180 fF, far above the slicer input} -60 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=C2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 190 0 0 {name=l23 lab=amp_n}
C {lab_pin.sym} 260 250 0 0 {name=l24 lab=gate_n}
T {same as C1} 200 270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l25 lab=trip}
C {lab_pin.sym} 520 250 0 0 {name=l26 lab=gate_p}
T {0.5 x 48 um, about 25 kohm, 5 ns with the coupling cap} 460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=R4 w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 0 {name=l27 lab=trip}
C {lab_pin.sym} 780 250 0 0 {name=l28 lab=gate_n}
T {same as R3} 720 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l29 lab=vdig}
C {lab_pin.sym} 1020 220 0 0 {name=l30 lab=trip}
C {lab_pin.sym} 1060 250 0 0 {name=l31 lab=trip}
C {lab_pin.sym} 1060 220 0 0 {name=l32 lab=vdig}
T {replica shorted on itself sets the trip point, p twice the n width for a trip near mid-rail} 980 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l33 lab=trip}
C {lab_pin.sym} 1280 220 0 0 {name=l34 lab=trip}
C {lab_pin.sym} 1320 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l37 lab=vdig}
C {lab_pin.sym} -20 440 0 0 {name=l38 lab=gate_p}
C {lab_pin.sym} 20 470 0 0 {name=l39 lab=slice_n}
C {lab_pin.sym} 20 440 0 0 {name=l40 lab=vdig}
T {slicer, same as the replica} -60 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l41 lab=slice_n}
C {lab_pin.sym} 240 440 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} 280 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l45 lab=vdig}
C {lab_pin.sym} 500 440 0 0 {name=l46 lab=gate_n}
C {lab_pin.sym} 540 470 0 0 {name=l47 lab=slice_p}
C {lab_pin.sym} 540 440 0 0 {name=l48 lab=vdig}
T {slicer of the other side, keeps the pair loads equal} 460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l49 lab=slice_p}
C {lab_pin.sym} 760 440 0 0 {name=l50 lab=gate_n}
C {lab_pin.sym} 800 470 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l53 lab=vdig}
C {lab_pin.sym} 1020 440 0 0 {name=l54 lab=slice_n}
C {lab_pin.sym} 1060 470 0 0 {name=l55 lab=drive_p}
C {lab_pin.sym} 1060 440 0 0 {name=l56 lab=vdig}
T {second stage, same size as the slicer} 980 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l57 lab=drive_p}
C {lab_pin.sym} 1280 440 0 0 {name=l58 lab=slice_n}
C {lab_pin.sym} 1320 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vdig}
C {lab_pin.sym} -20 660 0 0 {name=l62 lab=slice_p}
C {lab_pin.sym} 20 690 0 0 {name=l63 lab=drive_n}
C {lab_pin.sym} 20 660 0 0 {name=l64 lab=vdig}
T {same as MCP} -60 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l65 lab=drive_n}
C {lab_pin.sym} 240 660 0 0 {name=l66 lab=slice_p}
C {lab_pin.sym} 280 690 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MGP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l69 lab=vdig}
C {lab_pin.sym} 500 660 0 0 {name=l70 lab=slice_p}
C {lab_pin.sym} 540 690 0 0 {name=l71 lab=slice_n}
C {lab_pin.sym} 540 660 0 0 {name=l72 lab=vdig}
T {weak cross-coupled pair keeps the two sides complementary, twice this width stopped toggling at ss and -40 C} 460 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l73 lab=slice_n}
C {lab_pin.sym} 760 660 0 0 {name=l74 lab=slice_p}
C {lab_pin.sym} 800 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MHP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l77 lab=vdig}
C {lab_pin.sym} 1020 660 0 0 {name=l78 lab=slice_n}
C {lab_pin.sym} 1060 690 0 0 {name=l79 lab=slice_p}
C {lab_pin.sym} 1060 660 0 0 {name=l80 lab=vdig}
T {same as MGP} 980 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l81 lab=slice_p}
C {lab_pin.sym} 1280 660 0 0 {name=l82 lab=slice_n}
C {lab_pin.sym} 1320 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MEP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l85 lab=vdig}
C {lab_pin.sym} -20 880 0 0 {name=l86 lab=drive_n}
C {lab_pin.sym} 20 910 0 0 {name=l87 lab=out}
C {lab_pin.sym} 20 880 0 0 {name=l88 lab=vdig}
T {output driver, twice the slicer to drive tspc2 with sharp edges} -60 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l89 lab=out}
C {lab_pin.sym} 240 880 0 0 {name=l90 lab=drive_n}
C {lab_pin.sym} 280 910 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MFP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l93 lab=vdig}
C {lab_pin.sym} 500 880 0 0 {name=l94 lab=drive_p}
C {lab_pin.sym} 540 910 0 0 {name=l95 lab=spare}
C {lab_pin.sym} 540 880 0 0 {name=l96 lab=vdig}
T {dummy driver, same load as the output side} 460 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l97 lab=spare}
C {lab_pin.sym} 760 880 0 0 {name=l98 lab=drive_p}
C {lab_pin.sym} 800 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 880 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l101 lab=out}
C {lab_pin.sym} 1040 910 0 0 {name=l102 lab=vss}
T {output wire to tspc2, 3 fF} 980 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 880 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l103 lab=spare}
C {lab_pin.sym} 1300 910 0 0 {name=l104 lab=vss}
T {matching stub on the dummy side} 1240 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l105 lab=amp_p}
C {lab_pin.sym} 0 1130 0 0 {name=l106 lab=vss}
T {preamplifier to coupling cap, 2 fF} -60 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1100 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l107 lab=amp_n}
C {lab_pin.sym} 260 1130 0 0 {name=l108 lab=vss}
T {same as C5} 200 1150 0 0 0.15 0.15 {}
T {n half of the replica} 1240 270 0 0 0.15 0.15 {}
T {same as MRN} 200 490 0 0 0.15 0.15 {}
T {same as MRN} 720 490 0 0 0.15 0.15 {}
T {same as MRN} 1240 490 0 0 0.15 0.15 {}
T {same as MRN} 200 710 0 0 0.15 0.15 {}
T {n half of the cross-coupled pair} 720 710 0 0 0.15 0.15 {}
T {same as MGN} 1240 710 0 0 0.15 0.15 {}
T {n half of the output driver} 200 930 0 0 0.15 0.15 {}
T {same as MEN} 720 930 0 0 0.15 0.15 {}
