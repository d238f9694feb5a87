v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=up}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=dn}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdig}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdig}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=up_n}
T {UP flop, set by the ref edge} 40 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x2 VDD=vdig VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 180 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 200 0 0 {name=l7 lab=vdig}
C {lab_pin.sym} -90 220 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 90 180 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 90 200 0 1 {name=l10 lab=dn_n}
T {DN flop, set by the fb edge} 40 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 100 0 0 {name=x3 VDD=vdig VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 80 0 0 {name=l11 lab=up}
C {lab_pin.sym} 340 120 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 460 100 0 1 {name=l13 lab=both_n}
T {smallest NAND, it drives one delay cell} 440 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 100 0 0 {name=x4 VDD=vdig VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 100 0 0 {name=l14 lab=both_n}
C {lab_pin.sym} 640 100 0 1 {name=l15 lab=both}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 100 0 0 {name=x5 VDD=vdig VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 100 0 0 {name=l16 lab=both}
C {lab_pin.sym} 840 100 0 1 {name=l17 lab=rstb}
T {two small inverters, about 60 ps: enough for both flops to see a full reset, short enough that the pfd is blind for under 0.7 ns} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 370 0 0 {name=l18 lab=ref}
C {lab_pin.sym} -300 430 0 0 {name=l19 lab=vss}
T {ref route from refbuf, about 50 um} -260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l20 lab=fb}
C {lab_pin.sym} -100 430 0 0 {name=l21 lab=vss}
T {fb route from tspc2, about 50 um} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l22 lab=up}
C {lab_pin.sym} 100 430 0 0 {name=l23 lab=vss}
T {UP route to dzpump, about 50 um} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l24 lab=dn}
C {lab_pin.sym} 300 430 0 0 {name=l25 lab=vss}
T {DN route to dzpump, about 50 um} 340 440 0 0 0.2 0.2 {}
