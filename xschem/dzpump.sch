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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=up_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdig}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdig}
T {4u/2u: drive the steering switches and the recharge stack} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNIU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=up_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=up}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPID l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=dn_n}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdig}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MNID l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l13 lab=dn_n}
C {lab_pin.sym} -20 550 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 20 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPRU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=rp}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=up}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdig}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdig}
T {4u stacks: the ramp is back above the trip point within the pfd reset pulse} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MPRD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l21 lab=ramp}
C {lab_pin.sym} 380 150 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 420 120 0 1 {name=l23 lab=rp}
C {lab_pin.sym} 420 150 0 1 {name=l24 lab=vdig}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPRX l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=rq}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=up_n}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=vdig}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdig}
T {second stack recharges while UP and DN are both high, so no pulse follows the reset} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MPRY l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l29 lab=ramp}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=dn_n}
C {lab_pin.sym} 620 120 0 1 {name=l31 lab=rq}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNRU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=ramp}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=up}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=vss}
T {2u: only pass the ramp current} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=ramp}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=rs}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 450 0 0 {name=MNRM l=1u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l41 lab=rs}
C {lab_pin.sym} 380 450 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 420 480 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l44 lab=vss}
T {two mirror units, 100 uA ramp current} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNCR l=1.6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=ramp}
C {lab_pin.sym} 920 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l48 lab=vss}
T {lv gate as ramp capacitor: its corner spread runs against the gate delays, a MIM ran with them} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=pump}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=ramp}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 lab=vdig}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vdig}
T {3u/1.5u: trips near mid-supply, which ends the dead zone, and drives both pump switches} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l53 lab=pump}
C {lab_pin.sym} 1180 150 0 0 {name=l54 lab=ramp}
C {lab_pin.sym} 1220 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MNB l=1u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l57 lab=ibias}
C {lab_pin.sym} 2380 1200 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 2420 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l60 lab=vss}
T {diode of the 100 uA input, two 20u/1u units} 2440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MNK l=1u w=20u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l61 lab=yk}
C {lab_pin.sym} 2780 1200 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2820 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l64 lab=vss}
T {four units, 200 uA shared by UP and DN} 2840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1050 0 0 {name=MNE l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1020 0 1 {name=l65 lab=ys}
C {lab_pin.sym} 2780 1050 0 0 {name=l66 lab=fll_en}
C {lab_pin.sym} 2820 1080 0 1 {name=l67 lab=yk}
C {lab_pin.sym} 2820 1050 0 1 {name=l68 lab=vss}
T {fll_en gate, 40u for a small drop under the sink} 2840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNWU l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l69 lab=yu}
C {lab_pin.sym} 2380 900 0 0 {name=l70 lab=dn_n}
C {lab_pin.sym} 2420 930 0 1 {name=l71 lab=ys}
C {lab_pin.sym} 2420 900 0 1 {name=l72 lab=vss}
T {steering: dn_n opens UP, up_n opens DN, so the second pfd edge ends the pulse} 2440 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MNWD l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l73 lab=yd}
C {lab_pin.sym} 2980 900 0 0 {name=l74 lab=up_n}
C {lab_pin.sym} 3020 930 0 1 {name=l75 lab=ys}
C {lab_pin.sym} 3020 900 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MNXU l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l77 lab=xu}
C {lab_pin.sym} 2380 750 0 0 {name=l78 lab=pump}
C {lab_pin.sym} 2420 780 0 1 {name=l79 lab=yu}
C {lab_pin.sym} 2420 750 0 1 {name=l80 lab=vss}
T {pump switches, 12u lv, one a branch so that xu and xd never meet while idle} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=MNXD l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l81 lab=xd}
C {lab_pin.sym} 2980 750 0 0 {name=l82 lab=pump}
C {lab_pin.sym} 3020 780 0 1 {name=l83 lab=yd}
C {lab_pin.sym} 3020 750 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNCU l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} 2380 600 0 0 {name=l86 lab=vdig}
C {lab_pin.sym} 2420 630 0 1 {name=l87 lab=xu}
C {lab_pin.sym} 2420 600 0 1 {name=l88 lab=vss}
T {cascode at vdig shields the lv switches from vtune and vbp, 40u for sink headroom} 2440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MNCD l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l89 lab=vtune}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=vdig}
C {lab_pin.sym} 3020 630 0 1 {name=l91 lab=xd}
C {lab_pin.sym} 3020 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 350 0 0 {name=MPD l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 380 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 2380 350 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 2420 320 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 2420 350 0 1 {name=l96 lab=vdda}
T {1:1 UP mirror, 20u/0.45u: small gate load on vbp, still saturated at vtune 2 V} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 350 0 0 {name=MPS l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 380 0 1 {name=l97 lab=vtune}
C {lab_pin.sym} 2680 350 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 2720 320 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 2720 350 0 1 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1500 0 0 {name=MPHI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l101 lab=hold_n}
C {lab_pin.sym} 1480 1500 0 0 {name=l102 lab=vtune_hold}
C {lab_pin.sym} 1520 1470 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 1520 1500 0 1 {name=l104 lab=vdda}
T {minimum size, static control} 1540 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1650 0 0 {name=MNHI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 1 {name=l105 lab=hold_n}
C {lab_pin.sym} 1480 1650 0 0 {name=l106 lab=vtune_hold}
C {lab_pin.sym} 1520 1680 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1520 1650 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1500 0 0 {name=MPH l=0.45u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1530 0 1 {name=l109 lab=htop}
C {lab_pin.sym} 1880 1500 0 0 {name=l110 lab=hold_n}
C {lab_pin.sym} 1920 1470 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 1920 1500 0 1 {name=l112 lab=vdda}
T {120u: small beside RH1} 1940 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1650 0 0 {name=RH1 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1620 0 0 {name=l113 lab=htop}
C {lab_pin.sym} 2100 1680 0 0 {name=l114 lab=vtune}
T {2 x 8 um rppd: divider current flows only while holding} 2140 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1850 0 0 {name=RH2 w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1820 0 0 {name=l115 lab=vtune}
C {lab_pin.sym} 2100 1880 0 0 {name=l116 lab=hbot}
T {same as RH1} 2140 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2000 0 0 {name=MNH l=0.45u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1970 0 1 {name=l117 lab=hbot}
C {lab_pin.sym} 1880 2000 0 0 {name=l118 lab=vtune_hold}
C {lab_pin.sym} 1920 2030 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1920 2000 0 1 {name=l120 lab=vss}
T {24u: small beside RH2} 1940 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1500 0 0 {name=MPFI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1530 0 1 {name=l137 lab=fll_n}
C {lab_pin.sym} 1080 1500 0 0 {name=l138 lab=fll_en}
C {lab_pin.sym} 1120 1470 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 1120 1500 0 1 {name=l140 lab=vdda}
T {minimum size, static control} 1140 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1650 0 0 {name=MNFI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1620 0 1 {name=l141 lab=fll_n}
C {lab_pin.sym} 1080 1650 0 0 {name=l142 lab=fll_en}
C {lab_pin.sym} 1120 1680 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 1650 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1350 0 0 {name=MNFC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1320 0 1 {name=l145 lab=ibias}
C {lab_pin.sym} 2380 1350 0 0 {name=l146 lab=fll_n}
C {lab_pin.sym} 2420 1380 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2420 1350 0 1 {name=l148 lab=vss}
T {4u ibias clamp} 2440 1340 0 0 0.2 0.2 {}
T {With fll_en low the clamp holds ibias near vss, so the ramp never falls and the pump switches never close. Their gate edges then leave no charge on vtune in lock, whatever the ref to fb offset. A switch in the ramp path did the same but moved the dead zone.} 2440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l121 lab=up}
C {lab_pin.sym} 0 2330 0 0 {name=l122 lab=vss}
T {UP route from pfd, about 50 um} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2270 0 0 {name=l123 lab=dn}
C {lab_pin.sym} 200 2330 0 0 {name=l124 lab=vss}
T {DN route from pfd, about 50 um} 240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2270 0 0 {name=l125 lab=vtune}
C {lab_pin.sym} 400 2330 0 0 {name=l126 lab=vss}
T {vtune route to lpf, about 100 um} 440 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2270 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 600 2330 0 0 {name=l128 lab=vss}
T {ibias route from bias, about 50 um} 640 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l129 lab=ramp}
C {lab_pin.sym} 800 2330 0 0 {name=l130 lab=vss}
T {ramp node, about 30 um} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 0 {name=l131 lab=vbp}
C {lab_pin.sym} 1000 2330 0 0 {name=l132 lab=vss}
T {UP mirror gate line, about 30 um} 1040 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2300 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2270 0 0 {name=l133 lab=pump}
C {lab_pin.sym} 1200 2330 0 0 {name=l134 lab=vss}
T {pump enable to both pump switches, about 30 um} 1240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2300 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2270 0 0 {name=l135 lab=ys}
C {lab_pin.sym} 1400 2330 0 0 {name=l136 lab=vss}
T {sink line to both steering switches, about 30 um} 1440 2340 0 0 0.2 0.2 {}
