v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=ref_in}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=ref}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vdig}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdig}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdig}
T {input stage, p/n 2:1 puts the trip point near vdig/2} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=ref_in}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {nMOS half the pMOS width in every stage} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdig}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdig}
T {taper of about 3 a stage} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=n3}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdig}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdig}
T {predriver, fanout near 2 into the output stage, nMOS above half for the rising ref edge} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M7 l=0.13u w=56u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l25 lab=ref}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdig}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdig}
T {output stage, about 100 fF of receivers and route within 40 ps at the slow corner, pMOS above twice the nMOS for the rise} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=M8 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 190 0 0 {name=l29 lab=ref}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 340 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 340 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l33 lab=ref_in}
C {lab_pin.sym} 640 250 0 0 {name=l34 lab=vss}
T {pad route, 5 fF estimate} 700 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 220 0 0 {name=C2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 960 190 0 0 {name=l35 lab=ref}
C {lab_pin.sym} 960 250 0 0 {name=l36 lab=vss}
T {output route to the three receivers, 8 fF estimate} 1020 260 0 0 0.2 0.2 {}
