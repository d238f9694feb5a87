v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=clk_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=clk_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of the 100 uA input, two 50 uA units, short and narrow for low drain capacitance} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=2.5u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ck_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {follower sink, 150 uA, pulls the clock base down 0.4 V in about 40 ps} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=0.45u w=2.5u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ck_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {same as M2} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk_p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=ck_p}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {follower drops the clock one Vbe below the CML level} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=clk_n}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=ck_n}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {same as Q1} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MM1 l=0.45u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=tail_m_track}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {split tail, 4 units for 200 uA a side} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MM2 l=0.45u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=tail_m_hold}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {same as MM1} -60 270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RM3 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 0 {name=l29 lab=tail_m_track}
C {lab_pin.sym} 260 250 0 0 {name=l30 lab=tail_m_hold}
T {same rppd as the load, steers the full current at 0.2 V of clock} 200 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 220 0 0 {name=MS1 l=0.45u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l31 lab=tail_s_track}
C {lab_pin.sym} 500 220 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 540 250 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=MS2 l=0.45u w=2.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l35 lab=tail_s_hold}
C {lab_pin.sym} 760 220 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 800 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RS3 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l39 lab=tail_s_track}
C {lab_pin.sym} 1040 250 0 0 {name=l40 lab=tail_s_hold}
T {same as RM3} 980 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 190 0 0 {name=l41 lab=track_m}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=ck_p}
C {lab_pin.sym} 1320 250 0 0 {name=l43 lab=tail_m_track}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=vss}
T {clock pair, one emitter carries the whole tail} 1240 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=hold_m}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=ck_n}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=tail_m_hold}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vss}
T {same as QM1} -60 490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 410 0 0 {name=l49 lab=mid_n}
C {lab_pin.sym} 240 440 0 0 {name=l50 lab=out_n}
C {lab_pin.sym} 280 470 0 0 {name=l51 lab=track_m}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=vss}
T {tracking pair, Nx=1 runs below peak fT at this current} 200 490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 440 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=mid_p}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=out_p}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=track_m}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=vss}
T {same as QM3} 460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 440 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 410 0 0 {name=l57 lab=mid_n}
C {lab_pin.sym} 760 440 0 0 {name=l58 lab=mid_p}
C {lab_pin.sym} 800 470 0 0 {name=l59 lab=hold_m}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=vss}
T {hold pair, same size as the tracking pair} 720 490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 410 0 0 {name=l61 lab=mid_p}
C {lab_pin.sym} 1020 440 0 0 {name=l62 lab=mid_n}
C {lab_pin.sym} 1060 470 0 0 {name=l63 lab=hold_m}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=vss}
T {same as QM5} 980 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 440 0 0 {name=RM1 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1300 470 0 0 {name=l66 lab=mid_p}
T {1 x 3.8 um, about 1 kohm, swing 0.4 V at 0.4 mA} 1240 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RM2 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 0 690 0 0 {name=l68 lab=mid_n}
T {same as RM1} -60 710 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 660 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 630 0 0 {name=l69 lab=track_s}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=ck_n}
C {lab_pin.sym} 280 690 0 0 {name=l71 lab=tail_s_track}
C {lab_pin.sym} 280 660 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 660 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 630 0 0 {name=l73 lab=hold_s}
C {lab_pin.sym} 500 660 0 0 {name=l74 lab=ck_p}
C {lab_pin.sym} 540 690 0 0 {name=l75 lab=tail_s_hold}
C {lab_pin.sym} 540 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 660 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 630 0 0 {name=l77 lab=out_n}
C {lab_pin.sym} 760 660 0 0 {name=l78 lab=mid_p}
C {lab_pin.sym} 800 690 0 0 {name=l79 lab=track_s}
C {lab_pin.sym} 800 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 660 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=out_p}
C {lab_pin.sym} 1020 660 0 0 {name=l82 lab=mid_n}
C {lab_pin.sym} 1060 690 0 0 {name=l83 lab=track_s}
C {lab_pin.sym} 1060 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 660 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 630 0 0 {name=l85 lab=out_n}
C {lab_pin.sym} 1280 660 0 0 {name=l86 lab=out_p}
C {lab_pin.sym} 1320 690 0 0 {name=l87 lab=hold_s}
C {lab_pin.sym} 1320 660 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 880 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 850 0 0 {name=l89 lab=out_p}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=out_n}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=hold_s}
C {lab_pin.sym} 20 880 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 260 880 0 0 {name=RS1 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 850 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 260 910 0 0 {name=l94 lab=out_p}
T {same as RM1} 200 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 880 0 0 {name=RS2 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 850 0 0 {name=l95 lab=vdda}
C {lab_pin.sym} 520 910 0 0 {name=l96 lab=out_n}
T {same as RM2} 460 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 880 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l97 lab=out_p}
C {lab_pin.sym} 780 910 0 0 {name=l98 lab=vss}
T {output wire to the next stage, 3 fF} 720 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 880 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l99 lab=out_n}
C {lab_pin.sym} 1040 910 0 0 {name=l100 lab=vss}
T {same as C1} 980 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 880 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l101 lab=mid_p}
C {lab_pin.sym} 1300 910 0 0 {name=l102 lab=vss}
T {master to slave wire, 2 fF} 1240 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l103 lab=mid_n}
C {lab_pin.sym} 0 1130 0 0 {name=l104 lab=vss}
T {same as C3} -60 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 1100 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l105 lab=ck_p}
C {lab_pin.sym} 260 1130 0 0 {name=l106 lab=vss}
T {clock to both latches, 2 fF} 200 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l107 lab=ck_n}
C {lab_pin.sym} 520 1130 0 0 {name=l108 lab=vss}
T {same as C5} 460 1150 0 0 0.15 0.15 {}
T {same as MM1} 460 270 0 0 0.15 0.15 {}
T {same as MM2} 720 270 0 0 0.15 0.15 {}
T {same as QM1} 200 710 0 0 0.15 0.15 {}
T {same as QM2} 460 710 0 0 0.15 0.15 {}
T {same as QM3} 720 710 0 0 0.15 0.15 {}
T {same as QM4} 980 710 0 0 0.15 0.15 {}
T {same as QM5} 1240 710 0 0 0.15 0.15 {}
T {same as QM6} -60 930 0 0 0.15 0.15 {}
