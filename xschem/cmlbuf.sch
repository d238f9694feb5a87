v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode of the 100 uA input, two 50 uA units} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=10u ng=2 m=38 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {tail, 38 units for 1900 uA} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {Nx=1, fast at 1.9 mA and a light load on the divider} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {same as Q1} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=4e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=out_p}
T {4 x 3 um, 210 ohm for 0.4 V swing into 70 fF} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R2 w=4e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1300 30 0 0 {name=l20 lab=out_n}
T {same as R1} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=vss}
T {output stub up to the line, 3 fF} -60 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 220 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 190 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 260 250 0 0 {name=l24 lab=vss}
T {same as C1} 200 270 0 0 0.15 0.15 {}
