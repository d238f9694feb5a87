v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vdig}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
T {TSPC toggle stages in ripple. Kit flip-flops would cost 34 devices a stage in the closed-loop simulation} -100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1_1 lab=n1_1}
C {lab_pin.sym} -20 -200 0 0 {name=l2_1 lab=q_1}
C {lab_pin.sym} 20 -230 0 1 {name=l3_1 lab=vdig}
C {lab_pin.sym} 20 -200 0 1 {name=l4_1 lab=vdig}
T {same sizes as tspc2, which divides above 1.5 GHz} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5_1 lab=x_1}
C {lab_pin.sym} -20 -100 0 0 {name=l6_1 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l7_1 lab=n1_1}
C {lab_pin.sym} 20 -100 0 1 {name=l8_1 lab=vdig}
T {each stage clocks the next from its qb} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9_1 lab=x_1}
C {lab_pin.sym} -20 0 0 0 {name=l10_1 lab=q_1}
C {lab_pin.sym} 20 30 0 1 {name=l11_1 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12_1 lab=vss}
T {0.5u: single device, light load on q} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l13_1 lab=y_1}
C {lab_pin.sym} 280 -100 0 0 {name=l14_1 lab=in}
C {lab_pin.sym} 320 -130 0 1 {name=l15_1 lab=vdig}
C {lab_pin.sym} 320 -100 0 1 {name=l16_1 lab=vdig}
T {1.5u precharge of y in the low phase} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17_1 lab=y_1}
C {lab_pin.sym} 280 0 0 0 {name=l18_1 lab=x_1}
C {lab_pin.sym} 320 30 0 1 {name=l19_1 lab=n2_1}
C {lab_pin.sym} 320 0 0 1 {name=l20_1 lab=vss}
T {1u: two-high stack evaluates y} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21_1 lab=n2_1}
C {lab_pin.sym} 280 100 0 0 {name=l22_1 lab=in}
C {lab_pin.sym} 320 130 0 1 {name=l23_1 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l24_1 lab=vss}
T {1u, matches MN2} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l25_1 lab=q_1}
C {lab_pin.sym} 580 -100 0 0 {name=l26_1 lab=y_1}
C {lab_pin.sym} 620 -130 0 1 {name=l27_1 lab=vdig}
C {lab_pin.sym} 620 -100 0 1 {name=l28_1 lab=vdig}
T {2u: drives q high against the feedback and buffer gates} 640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29_1 lab=q_1}
C {lab_pin.sym} 580 0 0 0 {name=l30_1 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l31_1 lab=n3_1}
C {lab_pin.sym} 620 0 0 1 {name=l32_1 lab=vss}
T {1u: two-high stack pulls q low} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN5_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l33_1 lab=n3_1}
C {lab_pin.sym} 580 100 0 0 {name=l34_1 lab=y_1}
C {lab_pin.sym} 620 130 0 1 {name=l35_1 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l36_1 lab=vss}
T {1u, matches MN4} 640 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP6_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l37_1 lab=qb_1}
C {lab_pin.sym} 880 -100 0 0 {name=l38_1 lab=q_1}
C {lab_pin.sym} 920 -130 0 1 {name=l39_1 lab=vdig}
C {lab_pin.sym} 920 -100 0 1 {name=l40_1 lab=vdig}
T {1u: small first inverter keeps the dynamic node q light} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41_1 lab=qb_1}
C {lab_pin.sym} 880 0 0 0 {name=l42_1 lab=q_1}
C {lab_pin.sym} 920 30 0 1 {name=l43_1 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l44_1 lab=vss}
T {0.5u} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l1_2 lab=n1_2}
C {lab_pin.sym} -20 500 0 0 {name=l2_2 lab=q_2}
C {lab_pin.sym} 20 470 0 1 {name=l3_2 lab=vdig}
C {lab_pin.sym} 20 500 0 1 {name=l4_2 lab=vdig}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l5_2 lab=x_2}
C {lab_pin.sym} -20 600 0 0 {name=l6_2 lab=qb_1}
C {lab_pin.sym} 20 570 0 1 {name=l7_2 lab=n1_2}
C {lab_pin.sym} 20 600 0 1 {name=l8_2 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l9_2 lab=x_2}
C {lab_pin.sym} -20 700 0 0 {name=l10_2 lab=q_2}
C {lab_pin.sym} 20 730 0 1 {name=l11_2 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l12_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP3_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l13_2 lab=y_2}
C {lab_pin.sym} 280 600 0 0 {name=l14_2 lab=qb_1}
C {lab_pin.sym} 320 570 0 1 {name=l15_2 lab=vdig}
C {lab_pin.sym} 320 600 0 1 {name=l16_2 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MN2_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l17_2 lab=y_2}
C {lab_pin.sym} 280 700 0 0 {name=l18_2 lab=x_2}
C {lab_pin.sym} 320 730 0 1 {name=l19_2 lab=n2_2}
C {lab_pin.sym} 320 700 0 1 {name=l20_2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN3_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l21_2 lab=n2_2}
C {lab_pin.sym} 280 800 0 0 {name=l22_2 lab=qb_1}
C {lab_pin.sym} 320 830 0 1 {name=l23_2 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l24_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP4_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l25_2 lab=q_2}
C {lab_pin.sym} 580 600 0 0 {name=l26_2 lab=y_2}
C {lab_pin.sym} 620 570 0 1 {name=l27_2 lab=vdig}
C {lab_pin.sym} 620 600 0 1 {name=l28_2 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MN4_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l29_2 lab=q_2}
C {lab_pin.sym} 580 700 0 0 {name=l30_2 lab=qb_1}
C {lab_pin.sym} 620 730 0 1 {name=l31_2 lab=n3_2}
C {lab_pin.sym} 620 700 0 1 {name=l32_2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN5_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l33_2 lab=n3_2}
C {lab_pin.sym} 580 800 0 0 {name=l34_2 lab=y_2}
C {lab_pin.sym} 620 830 0 1 {name=l35_2 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l36_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP6_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l37_2 lab=qb_2}
C {lab_pin.sym} 880 600 0 0 {name=l38_2 lab=q_2}
C {lab_pin.sym} 920 570 0 1 {name=l39_2 lab=vdig}
C {lab_pin.sym} 920 600 0 1 {name=l40_2 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN6_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l41_2 lab=qb_2}
C {lab_pin.sym} 880 700 0 0 {name=l42_2 lab=q_2}
C {lab_pin.sym} 920 730 0 1 {name=l43_2 lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l44_2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP7_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l45_2 lab=out}
C {lab_pin.sym} 1180 600 0 0 {name=l46_2 lab=qb_2}
C {lab_pin.sym} 1220 570 0 1 {name=l47_2 lab=vdig}
C {lab_pin.sym} 1220 600 0 1 {name=l48_2 lab=vdig}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MN7_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l49_2 lab=out}
C {lab_pin.sym} 1180 700 0 0 {name=l50_2 lab=qb_2}
C {lab_pin.sym} 1220 730 0 1 {name=l51_2 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l52_2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=lc1 lab=in}
C {lab_pin.sym} -300 330 0 0 {name=lc2 lab=vss}
T {input route, about 30 um} -260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 470 0 0 {name=lc3 lab=out}
C {lab_pin.sym} -300 530 0 0 {name=lc4 lab=vss}
T {output route to the logic, about 50 um} -260 490 0 0 0.2 0.2 {}
T {last stage buffers qb to out} 1240 590 0 0 0.2 0.2 {}
