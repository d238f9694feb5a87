v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vtune}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vtune}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {R1 4 kOhm, same 0.5 um rppd as the gmpump degeneration} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1 model=cap_cmim w=70.5e-6 l=70.5e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=vss}
T {C1 45 pF, 6 x 4970 um2, half again the first cut for the phase margin that the pump pole takes} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C2 model=cap_cmim w=34.6e-6 l=34.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=vss}
T {C2 1.8 pF, 1197 um2, MIM total about 31,000 um2} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=vtune}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=vss}
T {vtune route, 5 fF} 1020 40 0 0 0.2 0.2 {}
