v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=tank_n}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=ct}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=base_p}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=base_n}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=vb}
C {iopin.sym} -600 -620 0 0 {name=p7 lab=vtune}
C {iopin.sym} -600 -590 0 0 {name=p8 lab=band3}
C {iopin.sym} -600 -560 0 0 {name=p9 lab=band2}
C {iopin.sym} -600 -530 0 0 {name=p10 lab=band1}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=band0}
C {iopin.sym} -600 -470 0 0 {name=p12 lab=trim3}
C {iopin.sym} -600 -440 0 0 {name=p13 lab=trim2}
C {iopin.sym} -600 -410 0 0 {name=p14 lab=trim1}
C {iopin.sym} -600 -380 0 0 {name=p15 lab=trim0}
C {iopin.sym} -600 -350 0 0 {name=p16 lab=ibias}
C {iopin.sym} -600 -320 0 0 {name=p17 lab=vdda}
C {iopin.sym} -600 -290 0 0 {name=p18 lab=vss}
T {CROSS-COUPLED PAIR} -300 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -900 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} -280 -930 0 0 {name=l1 lab=tank_p}
C {lab_pin.sym} -320 -900 0 0 {name=l2 lab=base_n}
C {lab_pin.sym} -280 -870 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 -900 0 0 {name=l4 lab=vss}
T {Nx 4} -260 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -900 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -930 0 0 {name=l5 lab=tank_n}
C {lab_pin.sym} -20 -900 0 0 {name=l6 lab=base_p}
C {lab_pin.sym} 20 -870 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -900 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -900 0 0 {name=CCA model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -930 0 0 {name=l9 lab=tank_p}
C {lab_pin.sym} 250 -870 0 0 {name=l10 lab=base_p}
T {96 fF coupling} 270 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 -900 0 0 {name=CCB model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -930 0 0 {name=l11 lab=tank_n}
C {lab_pin.sym} 450 -870 0 0 {name=l12 lab=base_n}
C {sg13g2_pr/rppd.sym} 650 -900 0 0 {name=RBA w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -930 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 650 -870 0 0 {name=l14 lab=base_p}
T {base bias} 670 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -900 0 0 {name=RBB w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -930 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 850 -870 0 0 {name=l16 lab=base_n}
C {sg13g2_pr/cap_cmim.sym} 1050 -900 0 0 {name=CVB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -930 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 1050 -870 0 0 {name=l18 lab=vss}
T {600 fF, below the 1 pF the bias follower is checked with} 1070 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 -900 0 0 {name=CWBP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 -930 0 0 {name=l19 lab=base_p}
C {lab_pin.sym} 1250 -870 0 0 {name=l20 lab=vss}
T {base route inside the cell, about 40 um} 1270 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -900 0 0 {name=CWBN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 0 {name=l21 lab=base_n}
C {lab_pin.sym} 1400 -870 0 0 {name=l22 lab=vss}
T {TAIL DAC} -300 -1300 0 0 0.2 0.2 {}
T {Each unit is steered into the tail or into the centre tap, so the centre tap carries all 33 units at every code. Its drop, which sets the crest voltages, then does not move with the trim, and the mirror never turns off.} -300 -1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -1100 0 0 {name=MTD0 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -1130 0 0 {name=ld0a lab=dac0}
C {lab_pin.sym} -280 -1070 0 0 {name=ld0b lab=vss}
C {lab_pin.sym} -320 -1100 0 0 {name=ld0c lab=ibias}
C {lab_pin.sym} -280 -1100 0 0 {name=ld0d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -1200 0 0 {name=MTS0 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -1230 0 0 {name=ld0e lab=tail}
C {lab_pin.sym} -280 -1170 0 0 {name=ld0f lab=dac0}
C {lab_pin.sym} -320 -1200 0 0 {name=ld0g lab=trim0}
C {lab_pin.sym} -280 -1200 0 0 {name=ld0h lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1100 0 0 {name=MTD1 l=0.5u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=ld1a lab=dac1}
C {lab_pin.sym} 20 -1070 0 0 {name=ld1b lab=vss}
C {lab_pin.sym} -20 -1100 0 0 {name=ld1c lab=ibias}
C {lab_pin.sym} 20 -1100 0 0 {name=ld1d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -1200 0 0 {name=MTS1 l=0.45u w=8u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1230 0 0 {name=ld1e lab=tail}
C {lab_pin.sym} 20 -1170 0 0 {name=ld1f lab=dac1}
C {lab_pin.sym} -20 -1200 0 0 {name=ld1g lab=trim1}
C {lab_pin.sym} 20 -1200 0 0 {name=ld1h lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -1100 0 0 {name=MTD2 l=0.5u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 0 {name=ld2a lab=dac2}
C {lab_pin.sym} 320 -1070 0 0 {name=ld2b lab=vss}
C {lab_pin.sym} 280 -1100 0 0 {name=ld2c lab=ibias}
C {lab_pin.sym} 320 -1100 0 0 {name=ld2d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -1200 0 0 {name=MTS2 l=0.45u w=8u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1230 0 0 {name=ld2e lab=tail}
C {lab_pin.sym} 320 -1170 0 0 {name=ld2f lab=dac2}
C {lab_pin.sym} 280 -1200 0 0 {name=ld2g lab=trim2}
C {lab_pin.sym} 320 -1200 0 0 {name=ld2h lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1100 0 0 {name=MTD3 l=0.5u w=10u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1130 0 0 {name=ld3a lab=dac3}
C {lab_pin.sym} 620 -1070 0 0 {name=ld3b lab=vss}
C {lab_pin.sym} 580 -1100 0 0 {name=ld3c lab=ibias}
C {lab_pin.sym} 620 -1100 0 0 {name=ld3d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -1200 0 0 {name=MTS3 l=0.45u w=8u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 0 {name=ld3e lab=tail}
C {lab_pin.sym} 620 -1170 0 0 {name=ld3f lab=dac3}
C {lab_pin.sym} 580 -1200 0 0 {name=ld3g lab=trim3}
C {lab_pin.sym} 620 -1200 0 0 {name=ld3h lab=vss}
T {1, 2, 4 and 8 units} -260 -1095 0 0 0.2 0.2 {}
T {8 um a unit, about 30 mV at 100 uA} -260 -1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1400 0 0 {name=MTP0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -1430 0 0 {name=ld0i lab=ct}
C {lab_pin.sym} -280 -1370 0 0 {name=ld0j lab=dac0}
C {lab_pin.sym} -320 -1400 0 0 {name=ld0k lab=trim0}
C {lab_pin.sym} -280 -1400 0 0 {name=ld0l lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1400 0 0 {name=MTP1 l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 0 {name=ld1i lab=ct}
C {lab_pin.sym} 20 -1370 0 0 {name=ld1j lab=dac1}
C {lab_pin.sym} -20 -1400 0 0 {name=ld1k lab=trim1}
C {lab_pin.sym} 20 -1400 0 0 {name=ld1l lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1400 0 0 {name=MTP2 l=0.45u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1430 0 0 {name=ld2i lab=ct}
C {lab_pin.sym} 320 -1370 0 0 {name=ld2j lab=dac2}
C {lab_pin.sym} 280 -1400 0 0 {name=ld2k lab=trim2}
C {lab_pin.sym} 320 -1400 0 0 {name=ld2l lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1400 0 0 {name=MTP3 l=0.45u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1430 0 0 {name=ld3i lab=ct}
C {lab_pin.sym} 620 -1370 0 0 {name=ld3j lab=dac3}
C {lab_pin.sym} 580 -1400 0 0 {name=ld3k lab=trim3}
C {lab_pin.sym} 620 -1400 0 0 {name=ld3l lab=vdda}
T {on while the bit is low} -260 -1395 0 0 0.2 0.2 {}
T {TAIL AND CENTRE TAP} -300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -680 0 0 {name=MD l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -710 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} -280 -650 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -320 -680 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} -280 -680 0 0 {name=l26 lab=vss}
T {input diode, 100 uA at tt, rising with temperature} -260 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -680 0 0 {name=MT l=0.5u w=10u ng=2 m=18 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 -650 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -20 -680 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 20 -680 0 0 {name=l30 lab=vss}
T {18 fixed units, 1.8 mA at tt} 40 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 250 -680 0 0 {name=CWT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 250 -710 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 250 -650 0 0 {name=l32 lab=vss}
T {emitter and tail wiring} 270 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -680 0 0 {name=RCT w=10e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -710 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 450 -650 0 0 {name=l34 lab=ct}
T {about 170 ohm, 0.56 V drop at 3.3 mA at tt. The drop follows the PTAT tail, so it is larger when hot and smaller at fast and -40 C, where the crest Vce is highest.} 470 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -680 0 0 {name=CCT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 -710 0 0 {name=l35 lab=ct}
C {lab_pin.sym} 650 -650 0 0 {name=l36 lab=vss}
T {centre-tap decoupling, 1.9 pF} 670 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 -680 0 0 {name=CWCT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 -710 0 0 {name=l37 lab=ct}
C {lab_pin.sym} 850 -650 0 0 {name=l38 lab=vss}
T {route to the coil centre tap} 870 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 -680 0 0 {name=CWTP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 -710 0 0 {name=l41 lab=tank_p}
C {lab_pin.sym} 1250 -650 0 0 {name=l42 lab=vss}
T {tank route to the coil, about 100 um of wide metal} 1270 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -680 0 0 {name=CWTN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -710 0 0 {name=l43 lab=tank_n}
C {lab_pin.sym} 1400 -650 0 0 {name=l44 lab=vss}
T {CAPACITOR BANK} -300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -460 0 0 {name=CBP0 model=cap_cmim w=4.15e-6 l=4.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -490 0 0 {name=l45 lab=tank_p}
C {lab_pin.sym} -300 -430 0 0 {name=l46 lab=sp0}
T {26 fF unit} -280 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -220 -460 0 0 {name=CBN0 model=cap_cmim w=4.15e-6 l=4.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 -490 0 0 {name=l47 lab=tank_n}
C {lab_pin.sym} -220 -430 0 0 {name=l48 lab=sn0}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -340 0 0 {name=MSW0 l=0.45u w=162u ng=54 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 0 {name=l49 lab=sp0}
C {lab_pin.sym} -280 -310 0 0 {name=l50 lab=sn0}
C {lab_pin.sym} -320 -340 0 0 {name=l51 lab=band0}
C {lab_pin.sym} -280 -340 0 0 {name=l52 lab=vss}
T {162 um a unit. Wider switches pull the top band at slow under 16.4 GHz with their off capacitance. hv oxide for the 0 to vdda gate.} -260 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -220 0 0 {name=MDP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -250 0 0 {name=l53 lab=sp0}
C {lab_pin.sym} -280 -190 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -320 -220 0 0 {name=l55 lab=band0}
C {lab_pin.sym} -280 -220 0 0 {name=l56 lab=vss}
T {pulls the plates to 0 when on} -260 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -220 0 0 {name=MDN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -250 0 0 {name=l57 lab=sn0}
C {lab_pin.sym} -160 -190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -200 -220 0 0 {name=l59 lab=band0}
C {lab_pin.sym} -160 -220 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=MUP0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} -280 -70 0 0 {name=l62 lab=sp0}
C {lab_pin.sym} -320 -100 0 0 {name=l63 lab=band0}
C {lab_pin.sym} -280 -100 0 0 {name=l64 lab=vdda}
T {lifts the plates to vdda when off, reverse bias lowers the off capacitance} -260 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -100 0 0 {name=MUN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -130 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} -160 -70 0 0 {name=l66 lab=sn0}
C {lab_pin.sym} -200 -100 0 0 {name=l67 lab=band0}
C {lab_pin.sym} -160 -100 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 150 -460 0 0 {name=CBP1 model=cap_cmim w=4.15e-6 l=4.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 150 -490 0 0 {name=l69 lab=tank_p}
C {lab_pin.sym} 150 -430 0 0 {name=l70 lab=sp1}
C {sg13g2_pr/cap_cmim.sym} 230 -460 0 0 {name=CBN1 model=cap_cmim w=4.15e-6 l=4.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 230 -490 0 0 {name=l71 lab=tank_n}
C {lab_pin.sym} 230 -430 0 0 {name=l72 lab=sn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -340 0 0 {name=MSW1 l=0.45u w=162u ng=54 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -370 0 0 {name=l73 lab=sp1}
C {lab_pin.sym} 170 -310 0 0 {name=l74 lab=sn1}
C {lab_pin.sym} 130 -340 0 0 {name=l75 lab=band1}
C {lab_pin.sym} 170 -340 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -220 0 0 {name=MDP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -250 0 0 {name=l77 lab=sp1}
C {lab_pin.sym} 170 -190 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 130 -220 0 0 {name=l79 lab=band1}
C {lab_pin.sym} 170 -220 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 -220 0 0 {name=MDN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 290 -250 0 0 {name=l81 lab=sn1}
C {lab_pin.sym} 290 -190 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 250 -220 0 0 {name=l83 lab=band1}
C {lab_pin.sym} 290 -220 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -100 0 0 {name=MUP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 170 -70 0 0 {name=l86 lab=sp1}
C {lab_pin.sym} 130 -100 0 0 {name=l87 lab=band1}
C {lab_pin.sym} 170 -100 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -100 0 0 {name=MUN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -130 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 290 -70 0 0 {name=l90 lab=sn1}
C {lab_pin.sym} 250 -100 0 0 {name=l91 lab=band1}
C {lab_pin.sym} 290 -100 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 600 -460 0 0 {name=CBP2 model=cap_cmim w=4.15e-6 l=4.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 -490 0 0 {name=l93 lab=tank_p}
C {lab_pin.sym} 600 -430 0 0 {name=l94 lab=sp2}
C {sg13g2_pr/cap_cmim.sym} 680 -460 0 0 {name=CBN2 model=cap_cmim w=4.15e-6 l=4.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 680 -490 0 0 {name=l95 lab=tank_n}
C {lab_pin.sym} 680 -430 0 0 {name=l96 lab=sn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -340 0 0 {name=MSW2 l=0.45u w=162u ng=54 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l97 lab=sp2}
C {lab_pin.sym} 620 -310 0 0 {name=l98 lab=sn2}
C {lab_pin.sym} 580 -340 0 0 {name=l99 lab=band2}
C {lab_pin.sym} 620 -340 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -220 0 0 {name=MDP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l101 lab=sp2}
C {lab_pin.sym} 620 -190 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 580 -220 0 0 {name=l103 lab=band2}
C {lab_pin.sym} 620 -220 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -220 0 0 {name=MDN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -250 0 0 {name=l105 lab=sn2}
C {lab_pin.sym} 740 -190 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 700 -220 0 0 {name=l107 lab=band2}
C {lab_pin.sym} 740 -220 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MUP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 620 -70 0 0 {name=l110 lab=sp2}
C {lab_pin.sym} 580 -100 0 0 {name=l111 lab=band2}
C {lab_pin.sym} 620 -100 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 0 {name=MUN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 740 -70 0 0 {name=l114 lab=sn2}
C {lab_pin.sym} 700 -100 0 0 {name=l115 lab=band2}
C {lab_pin.sym} 740 -100 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1050 -460 0 0 {name=CBP3 model=cap_cmim w=4.15e-6 l=4.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1050 -490 0 0 {name=l117 lab=tank_p}
C {lab_pin.sym} 1050 -430 0 0 {name=l118 lab=sp3}
C {sg13g2_pr/cap_cmim.sym} 1130 -460 0 0 {name=CBN3 model=cap_cmim w=4.15e-6 l=4.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1130 -490 0 0 {name=l119 lab=tank_n}
C {lab_pin.sym} 1130 -430 0 0 {name=l120 lab=sn3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -340 0 0 {name=MSW3 l=0.45u w=162u ng=54 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -370 0 0 {name=l121 lab=sp3}
C {lab_pin.sym} 1070 -310 0 0 {name=l122 lab=sn3}
C {lab_pin.sym} 1030 -340 0 0 {name=l123 lab=band3}
C {lab_pin.sym} 1070 -340 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -220 0 0 {name=MDP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -250 0 0 {name=l125 lab=sp3}
C {lab_pin.sym} 1070 -190 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1030 -220 0 0 {name=l127 lab=band3}
C {lab_pin.sym} 1070 -220 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 -220 0 0 {name=MDN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1190 -250 0 0 {name=l129 lab=sn3}
C {lab_pin.sym} 1190 -190 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1150 -220 0 0 {name=l131 lab=band3}
C {lab_pin.sym} 1190 -220 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -100 0 0 {name=MUP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 1070 -70 0 0 {name=l134 lab=sp3}
C {lab_pin.sym} 1030 -100 0 0 {name=l135 lab=band3}
C {lab_pin.sym} 1070 -100 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 -100 0 0 {name=MUN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1190 -130 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1190 -70 0 0 {name=l138 lab=sn3}
C {lab_pin.sym} 1150 -100 0 0 {name=l139 lab=band3}
C {lab_pin.sym} 1190 -100 0 0 {name=l140 lab=vdda}
T {VARACTOR} -300 20 0 0 0.2 0.2 {}
T {Four groups with their gates biased 0.35 V apart, so their C-V steps overlap and Kvco stays near flat from 0.5 to about 1.6 V. The top group has its gate at vdda, which is as high as a bias can go.} -300 45 0 0 0.2 0.2 {}
T {The hv nMOS is used because vtune on source and drain reaches 0 and vdda, more than an lv oxide may see.} -300 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=CVP0 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l141 lab=tank_p}
C {lab_pin.sym} -300 180 0 0 {name=l142 lab=gp0}
T {88 fF, about five times the inverted varactor} -280 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -220 150 0 0 {name=CVN0 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 120 0 0 {name=l143 lab=tank_n}
C {lab_pin.sym} -220 180 0 0 {name=l144 lab=gn0}
C {sg13g2_pr/rppd.sym} -300 270 0 0 {name=RGP0 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 240 0 0 {name=l145 lab=vg1}
C {lab_pin.sym} -300 300 0 0 {name=l146 lab=gp0}
T {gate bias, about 3 kohm} -280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 270 0 0 {name=RGN0 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 240 0 0 {name=l147 lab=vg1}
C {lab_pin.sym} -220 300 0 0 {name=l148 lab=gn0}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} -300 400 0 0 {name=MVP0 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} -280 370 0 0 {name=l149 lab=vtune}
C {lab_pin.sym} -280 430 0 0 {name=l150 lab=vtune}
C {lab_pin.sym} -320 400 0 0 {name=l151 lab=gp0}
C {lab_pin.sym} -280 400 0 0 {name=l152 lab=vss}
T {rfmode=1, short L and two fingers for Q (about 11 at 16 GHz when inverted)} -260 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} -180 400 0 0 {name=MVN0 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} -160 370 0 0 {name=l153 lab=vtune}
C {lab_pin.sym} -160 430 0 0 {name=l154 lab=vtune}
C {lab_pin.sym} -200 400 0 0 {name=l155 lab=gn0}
C {lab_pin.sym} -160 400 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=CVP1 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 120 0 0 {name=l157 lab=tank_p}
C {lab_pin.sym} 150 180 0 0 {name=l158 lab=gp1}
C {sg13g2_pr/cap_cmim.sym} 230 150 0 0 {name=CVN1 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l159 lab=tank_n}
C {lab_pin.sym} 230 180 0 0 {name=l160 lab=gn1}
C {sg13g2_pr/rppd.sym} 150 270 0 0 {name=RGP1 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 240 0 0 {name=l161 lab=vg2}
C {lab_pin.sym} 150 300 0 0 {name=l162 lab=gp1}
C {sg13g2_pr/rppd.sym} 230 270 0 0 {name=RGN1 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 230 240 0 0 {name=l163 lab=vg2}
C {lab_pin.sym} 230 300 0 0 {name=l164 lab=gn1}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 150 400 0 0 {name=MVP1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 170 370 0 0 {name=l165 lab=vtune}
C {lab_pin.sym} 170 430 0 0 {name=l166 lab=vtune}
C {lab_pin.sym} 130 400 0 0 {name=l167 lab=gp1}
C {lab_pin.sym} 170 400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 270 400 0 0 {name=MVN1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 290 370 0 0 {name=l169 lab=vtune}
C {lab_pin.sym} 290 430 0 0 {name=l170 lab=vtune}
C {lab_pin.sym} 250 400 0 0 {name=l171 lab=gn1}
C {lab_pin.sym} 290 400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=CVP2 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l173 lab=tank_p}
C {lab_pin.sym} 600 180 0 0 {name=l174 lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 680 150 0 0 {name=CVN2 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 120 0 0 {name=l175 lab=tank_n}
C {lab_pin.sym} 680 180 0 0 {name=l176 lab=gn2}
C {sg13g2_pr/rppd.sym} 600 270 0 0 {name=RGP2 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 240 0 0 {name=l177 lab=vg3}
C {lab_pin.sym} 600 300 0 0 {name=l178 lab=gp2}
C {sg13g2_pr/rppd.sym} 680 270 0 0 {name=RGN2 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 240 0 0 {name=l179 lab=vg3}
C {lab_pin.sym} 680 300 0 0 {name=l180 lab=gn2}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 600 400 0 0 {name=MVP2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 620 370 0 0 {name=l181 lab=vtune}
C {lab_pin.sym} 620 430 0 0 {name=l182 lab=vtune}
C {lab_pin.sym} 580 400 0 0 {name=l183 lab=gp2}
C {lab_pin.sym} 620 400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 720 400 0 0 {name=MVN2 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 740 370 0 0 {name=l185 lab=vtune}
C {lab_pin.sym} 740 430 0 0 {name=l186 lab=vtune}
C {lab_pin.sym} 700 400 0 0 {name=l187 lab=gn2}
C {lab_pin.sym} 740 400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 150 0 0 {name=CVP3 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 120 0 0 {name=l189 lab=tank_p}
C {lab_pin.sym} 1050 180 0 0 {name=l190 lab=gp3}
C {sg13g2_pr/cap_cmim.sym} 1130 150 0 0 {name=CVN3 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1130 120 0 0 {name=l191 lab=tank_n}
C {lab_pin.sym} 1130 180 0 0 {name=l192 lab=gn3}
C {sg13g2_pr/rppd.sym} 1050 270 0 0 {name=RGP3 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 240 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 1050 300 0 0 {name=l194 lab=gp3}
C {sg13g2_pr/rppd.sym} 1130 270 0 0 {name=RGN3 w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1130 240 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 1130 300 0 0 {name=l196 lab=gn3}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1050 400 0 0 {name=MVP3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1070 370 0 0 {name=l197 lab=vtune}
C {lab_pin.sym} 1070 430 0 0 {name=l198 lab=vtune}
C {lab_pin.sym} 1030 400 0 0 {name=l199 lab=gp3}
C {lab_pin.sym} 1070 400 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1170 400 0 0 {name=MVN3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 1190 370 0 0 {name=l201 lab=vtune}
C {lab_pin.sym} 1190 430 0 0 {name=l202 lab=vtune}
C {lab_pin.sym} 1150 400 0 0 {name=l203 lab=gn3}
C {lab_pin.sym} 1190 400 0 0 {name=l204 lab=vss}
T {VARACTOR GATE TAPS} -300 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 580 0 0 {name=RD1 w=1e-6 l=1.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 550 0 0 {name=l205 lab=vdda}
C {lab_pin.sym} -300 610 0 0 {name=l206 lab=vg3}
T {A string of about 4.4 kohm with no tap capacitors, so the gates settle within 2 ns of a step of the tank's common mode. Taps at 0.87, 0.72 and 0.58 of vdda.} -280 555 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 580 0 0 {name=RD2 w=1e-6 l=2.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 550 0 0 {name=l207 lab=vg3}
C {lab_pin.sym} -150 610 0 0 {name=l208 lab=vg2}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=RD3 w=1e-6 l=2.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 550 0 0 {name=l209 lab=vg2}
C {lab_pin.sym} 0 610 0 0 {name=l210 lab=vg1}
C {sg13g2_pr/rppd.sym} 150 580 0 0 {name=RD4 w=1e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 550 0 0 {name=l211 lab=vg1}
C {lab_pin.sym} 150 610 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 580 0 0 {name=CWVT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 550 0 0 {name=l219 lab=vtune}
C {lab_pin.sym} 850 610 0 0 {name=l220 lab=vss}
T {vtune route from the loop filter} 870 555 0 0 0.2 0.2 {}
