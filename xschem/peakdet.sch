v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=base_p}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=base_n}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=amp_high}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=vdig}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=vss}
T {BIAS} -400 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -920 0 0 {name=M0 l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -950 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -380 -890 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -420 -920 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -380 -920 0 0 {name=l4 lab=vss}
T {ibias diode, 25 uA} -360 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -920 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -950 0 0 {name=l5 lab=pd}
C {lab_pin.sym} -130 -890 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -170 -920 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -130 -920 0 0 {name=l8 lab=vss}
T {10 uA} -110 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -920 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -950 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 120 -890 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 80 -920 0 0 {name=l11 lab=pd}
C {lab_pin.sym} 120 -920 0 0 {name=l12 lab=vdda}
T {10 uA} 140 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -920 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -950 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 370 -890 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 330 -920 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 370 -920 0 0 {name=l16 lab=vdda}
T {5 uA into Q1} 390 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -920 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -950 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 620 -890 0 0 {name=l18 lab=ts}
C {lab_pin.sym} 580 -920 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 620 -920 0 0 {name=l20 lab=vdda}
T {20 uA, first stage tail} 640 -945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -920 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -950 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 870 -890 0 0 {name=l22 lab=ts2}
C {lab_pin.sym} 830 -920 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 870 -920 0 0 {name=l24 lab=vdda}
T {20 uA, second stage tail} 890 -945 0 0 0.2 0.2 {}
T {VBE OVER R} -400 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 -700 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -730 0 0 {name=l25 lab=c1}
C {lab_pin.sym} -420 -700 0 0 {name=l26 lab=x}
C {lab_pin.sym} -380 -670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -380 -700 0 0 {name=l28 lab=vss}
T {holds Vbe across RX} -360 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -150 -700 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -130 -730 0 0 {name=l29 lab=pr}
C {lab_pin.sym} -170 -700 0 0 {name=l30 lab=c1}
C {lab_pin.sym} -130 -670 0 0 {name=l31 lab=x}
C {lab_pin.sym} -130 -700 0 0 {name=l32 lab=vss}
T {follower, carries Vbe/RX} -110 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -700 0 0 {name=RX w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -730 0 0 {name=l33 lab=x}
C {lab_pin.sym} 100 -670 0 0 {name=l34 lab=vss}
T {about 81k, 8.8 uA at tt} 120 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -700 0 0 {name=CC model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -730 0 0 {name=l35 lab=c1}
C {lab_pin.sym} 350 -670 0 0 {name=l36 lab=vss}
T {loop compensation} 370 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=M6 l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -730 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 620 -670 0 0 {name=l38 lab=pr}
C {lab_pin.sym} 580 -700 0 0 {name=l39 lab=pr}
C {lab_pin.sym} 620 -700 0 0 {name=l40 lab=vdda}
T {long mirror, with 1 um the copies moved 6 % between corners} 640 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -560 0 0 {name=M7 l=3u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -590 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} -380 -530 0 0 {name=l42 lab=nd}
C {lab_pin.sym} -420 -560 0 0 {name=l43 lab=pr}
C {lab_pin.sym} -380 -560 0 0 {name=l44 lab=vdda}
T {copy of Vbe/RX} -360 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -560 0 0 {name=M8 l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -590 0 0 {name=l45 lab=nd}
C {lab_pin.sym} -130 -530 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -170 -560 0 0 {name=l47 lab=nd}
C {lab_pin.sym} -130 -560 0 0 {name=l48 lab=vss}
T {sink diode} -110 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -560 0 0 {name=M9 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l49 lab=u}
C {lab_pin.sym} 120 -530 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 80 -560 0 0 {name=l51 lab=nd}
C {lab_pin.sym} 120 -560 0 0 {name=l52 lab=vss}
T {rectifier current, two copies} 140 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -560 0 0 {name=M10 l=3u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -590 0 0 {name=l53 lab=t}
C {lab_pin.sym} 370 -530 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 330 -560 0 0 {name=l55 lab=nd}
C {lab_pin.sym} 370 -560 0 0 {name=l56 lab=vss}
T {replica current, 0.6 of a copy} 390 -585 0 0 0.2 0.2 {}
T {PEAK DETECTOR AND REPLICA} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -340 0 0 {name=RC w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -370 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} -400 -310 0 0 {name=l58 lab=col}
T {10k, Vce under 1.6 V at fast} -380 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -340 0 0 {name=CCOL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -370 0 0 {name=l59 lab=col}
C {lab_pin.sym} -150 -310 0 0 {name=l60 lab=vdda}
T {collector decoupling} -130 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -340 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -370 0 0 {name=l61 lab=col}
C {lab_pin.sym} 80 -340 0 0 {name=l62 lab=base_p}
C {lab_pin.sym} 120 -310 0 0 {name=l63 lab=e}
C {lab_pin.sym} 120 -340 0 0 {name=l64 lab=vss}
T {rectifier, one emitter for a light base} 140 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 350 -340 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 370 -370 0 0 {name=l65 lab=col}
C {lab_pin.sym} 330 -340 0 0 {name=l66 lab=base_n}
C {lab_pin.sym} 370 -310 0 0 {name=l67 lab=e}
C {lab_pin.sym} 370 -340 0 0 {name=l68 lab=vss}
T {rectifier} 390 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -340 0 0 {name=CH model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -370 0 0 {name=l69 lab=e}
C {lab_pin.sym} 600 -310 0 0 {name=l70 lab=vss}
T {hold cap} 620 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -340 0 0 {name=ROFF w=0.5e-6 l=9.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -370 0 0 {name=l71 lab=e}
C {lab_pin.sym} 850 -310 0 0 {name=l72 lab=u}
T {trip offset, a fixed fraction of Vbe through the ratio to RX, which cancels the drift of the rectifier with temperature} 870 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CU model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=l73 lab=u}
C {lab_pin.sym} -400 -170 0 0 {name=l74 lab=vss}
T {1.5 ns filter, no chatter at the reference rate} -380 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -200 0 0 {name=RA w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -230 0 0 {name=l75 lab=base_p}
C {lab_pin.sym} -150 -170 0 0 {name=l76 lab=cm}
T {about 25k} -130 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RB w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l77 lab=base_n}
C {lab_pin.sym} 100 -170 0 0 {name=l78 lab=cm}
T {common mode for the replica} 120 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -200 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -230 0 0 {name=l79 lab=cm}
C {lab_pin.sym} 350 -170 0 0 {name=l80 lab=vss}
T {second harmonic filter} 370 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l81 lab=col}
C {lab_pin.sym} 580 -200 0 0 {name=l82 lab=cm}
C {lab_pin.sym} 620 -170 0 0 {name=l83 lab=t}
C {lab_pin.sym} 620 -200 0 0 {name=l84 lab=vss}
T {replica follower} 640 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=CT model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 -230 0 0 {name=l85 lab=t}
C {lab_pin.sym} 850 -170 0 0 {name=l86 lab=vss}
T {matches CU} 870 -225 0 0 0.2 0.2 {}
T {COMPARATOR} -400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 20 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -10 0 0 {name=l87 lab=ts}
C {lab_pin.sym} -380 50 0 0 {name=l88 lab=a}
C {lab_pin.sym} -420 20 0 0 {name=l89 lab=u}
C {lab_pin.sym} -380 20 0 0 {name=l90 lab=ts}
T {input pair} -360 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 20 0 0 {name=M12 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -10 0 0 {name=l91 lab=ts}
C {lab_pin.sym} -130 50 0 0 {name=l92 lab=b}
C {lab_pin.sym} -170 20 0 0 {name=l93 lab=t}
C {lab_pin.sym} -130 20 0 0 {name=l94 lab=ts}
T {input pair} -110 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 20 0 0 {name=RLA w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -10 0 0 {name=l95 lab=a}
C {lab_pin.sym} 100 50 0 0 {name=l96 lab=vss}
T {50k load, gain about 5} 120 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 20 0 0 {name=RLB w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -10 0 0 {name=l97 lab=b}
C {lab_pin.sym} 350 50 0 0 {name=l98 lab=vss}
T {50k load} 370 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 20 0 0 {name=M13 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 0 {name=l99 lab=ts2}
C {lab_pin.sym} 620 50 0 0 {name=l100 lab=c}
C {lab_pin.sym} 580 20 0 0 {name=l101 lab=b}
C {lab_pin.sym} 620 20 0 0 {name=l102 lab=ts2}
T {second pair} 640 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 20 0 0 {name=M14 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -10 0 0 {name=l103 lab=ts2}
C {lab_pin.sym} 870 50 0 0 {name=l104 lab=o2}
C {lab_pin.sym} 830 20 0 0 {name=l105 lab=a}
C {lab_pin.sym} 870 20 0 0 {name=l106 lab=ts2}
T {second pair} 890 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 160 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 130 0 0 {name=l107 lab=c}
C {lab_pin.sym} -380 190 0 0 {name=l108 lab=vss}
C {lab_pin.sym} -420 160 0 0 {name=l109 lab=c}
C {lab_pin.sym} -380 160 0 0 {name=l110 lab=vss}
T {mirror load} -360 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 160 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 130 0 0 {name=l111 lab=o2}
C {lab_pin.sym} -130 190 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -170 160 0 0 {name=l113 lab=c}
C {lab_pin.sym} -130 160 0 0 {name=l114 lab=vss}
T {mirror load} -110 135 0 0 0.2 0.2 {}
T {OUTPUT} 100 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 160 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l115 lab=vdig}
C {lab_pin.sym} 120 190 0 0 {name=l116 lab=o3}
C {lab_pin.sym} 80 160 0 0 {name=l117 lab=o2}
C {lab_pin.sym} 120 160 0 0 {name=l118 lab=vdig}
T {thick oxide, o2 rises to 1.3 V} 140 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 160 0 0 {name=M18 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 370 130 0 0 {name=l119 lab=o3}
C {lab_pin.sym} 370 190 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 330 160 0 0 {name=l121 lab=o2}
C {lab_pin.sym} 370 160 0 0 {name=l122 lab=vss}
T {thick oxide} 390 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l123 lab=vdig}
C {lab_pin.sym} 620 190 0 0 {name=l124 lab=amp_high}
C {lab_pin.sym} 580 160 0 0 {name=l125 lab=o3}
C {lab_pin.sym} 620 160 0 0 {name=l126 lab=vdig}
T {output buffer} 640 135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 160 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 130 0 0 {name=l127 lab=amp_high}
C {lab_pin.sym} 870 190 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 830 160 0 0 {name=l129 lab=o3}
C {lab_pin.sym} 870 160 0 0 {name=l130 lab=vss}
T {output buffer} 890 135 0 0 0.2 0.2 {}
