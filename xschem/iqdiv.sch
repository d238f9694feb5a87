v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=clk_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=clk_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=i_p}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=i_n}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=q_p}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=q_n}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of the 100 uA input, short to keep tail drain capacitance low} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MI1 l=0.45u w=12.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=tail_i_track}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {split tail, four 12.5 um fingers for 1000 uA a side, runs down to vb - Vbe = 0.45 V; few wide fingers keep the extracted netlist small} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MI2 l=0.45u w=12.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=tail_i_hold}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {same as MI1} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RI3 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=tail_i_track}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=tail_i_hold}
T {same rppd as the load, steers the full current at 0.2 V of clock} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MQ1 l=0.45u w=12.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=tail_q_track}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MQ2 l=0.45u w=12.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=tail_q_hold}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RQ3 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l23 lab=tail_q_track}
C {lab_pin.sym} 0 250 0 0 {name=l24 lab=tail_q_hold}
T {same as RI3} -60 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 220 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 190 0 0 {name=l25 lab=track_i}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=clk_p}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=tail_i_track}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=vss}
T {clock pair, two emitters lower Vbe so the tail keeps 0.45 V at -40 C, Vce 0.95 V - A_b at the crest} 200 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 220 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 190 0 0 {name=l29 lab=hold_i}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=clk_n}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=tail_i_hold}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=vss}
T {same as QI1} 460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 220 0 0 {name=QI3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=i_n}
C {lab_pin.sym} 760 220 0 0 {name=l34 lab=q_n}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=track_i}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=vss}
T {tracking pair, Nx=1 near peak fT at 2 mA} 720 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 220 0 0 {name=QI4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 190 0 0 {name=l37 lab=i_p}
C {lab_pin.sym} 1020 220 0 0 {name=l38 lab=q_p}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=track_i}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=vss}
T {same as QI3} 980 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=QI5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 190 0 0 {name=l41 lab=i_n}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=i_p}
C {lab_pin.sym} 1320 250 0 0 {name=l43 lab=hold_i}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=vss}
T {hold pair, same size as the tracking pair} 1240 270 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QI6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=i_p}
C {lab_pin.sym} -20 440 0 0 {name=l46 lab=i_n}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=hold_i}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vss}
T {same as QI5} -60 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RI1 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 410 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 260 470 0 0 {name=l50 lab=i_p}
T {4 x 2.25 um, 170 ohm, 0.45 V peak to peak with clock feedthrough} 200 490 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RI2 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 520 470 0 0 {name=l52 lab=i_n}
T {same as RI1} 460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 440 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 410 0 0 {name=l53 lab=track_q}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=clk_n}
C {lab_pin.sym} 800 470 0 0 {name=l55 lab=tail_q_track}
C {lab_pin.sym} 800 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=QQ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 410 0 0 {name=l57 lab=hold_q}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=clk_p}
C {lab_pin.sym} 1060 470 0 0 {name=l59 lab=tail_q_hold}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=QQ3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 410 0 0 {name=l61 lab=q_n}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=i_p}
C {lab_pin.sym} 1320 470 0 0 {name=l63 lab=track_q}
C {lab_pin.sym} 1320 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=QQ4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=q_p}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=i_n}
C {lab_pin.sym} 20 690 0 0 {name=l67 lab=track_q}
C {lab_pin.sym} 20 660 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 660 0 0 {name=QQ5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 630 0 0 {name=l69 lab=q_n}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=q_p}
C {lab_pin.sym} 280 690 0 0 {name=l71 lab=hold_q}
C {lab_pin.sym} 280 660 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 660 0 0 {name=QQ6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 630 0 0 {name=l73 lab=q_p}
C {lab_pin.sym} 500 660 0 0 {name=l74 lab=q_n}
C {lab_pin.sym} 540 690 0 0 {name=l75 lab=hold_q}
C {lab_pin.sym} 540 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rppd.sym} 780 660 0 0 {name=RQ1 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 630 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 780 690 0 0 {name=l78 lab=q_p}
T {same as RI1} 720 710 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=RQ2 w=4e-6 l=2.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 1040 690 0 0 {name=l80 lab=q_n}
T {same as RI2} 980 710 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=QI1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 0 {name=l201 lab=track_i}
C {lab_pin.sym} -20 1100 0 0 {name=l202 lab=clk_p}
C {lab_pin.sym} 20 1130 0 0 {name=l203 lab=tail_i_track}
C {lab_pin.sym} 20 1100 0 0 {name=l204 lab=vss}
T {second emitter of QI1} -60 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 1100 0 0 {name=QI2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1070 0 0 {name=l205 lab=hold_i}
C {lab_pin.sym} 240 1100 0 0 {name=l206 lab=clk_n}
C {lab_pin.sym} 280 1130 0 0 {name=l207 lab=tail_i_hold}
C {lab_pin.sym} 280 1100 0 0 {name=l208 lab=vss}
T {second emitter of QI2} 200 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 1100 0 0 {name=QQ1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1070 0 0 {name=l209 lab=track_q}
C {lab_pin.sym} 500 1100 0 0 {name=l210 lab=clk_n}
C {lab_pin.sym} 540 1130 0 0 {name=l211 lab=tail_q_track}
C {lab_pin.sym} 540 1100 0 0 {name=l212 lab=vss}
T {second emitter of QQ1} 460 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 1100 0 0 {name=QQ2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1070 0 0 {name=l213 lab=hold_q}
C {lab_pin.sym} 760 1100 0 0 {name=l214 lab=clk_p}
C {lab_pin.sym} 800 1130 0 0 {name=l215 lab=tail_q_hold}
C {lab_pin.sym} 800 1100 0 0 {name=l216 lab=vss}
T {second emitter of QQ2} 720 1150 0 0 0.15 0.15 {}
