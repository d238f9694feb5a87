v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vdig}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdig}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdig}
T {local complement of in} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {pull-downs sized to win against the pMOS at 1.14 V gate drive} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=out}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdda}
T {weak cross-coupled loads; out is the latch node itself, since the controls are static} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l21 lab=out}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=a}
C {lab_pin.sym} 340 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l33 lab=out}
C {lab_pin.sym} 640 250 0 0 {name=l34 lab=vss}
T {control route, 5 fF} 700 260 0 0 0.2 0.2 {}
