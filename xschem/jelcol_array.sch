v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=B}
C {iopin.sym} -200 30 0 0 {name=p2 lab=X}
C {iopin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VAMP}
C {ipin.sym} -200 120 0 0 {name=p5 lab=AZ}
C {ipin.sym} -200 150 0 0 {name=p6 lab=AZB}
C {ipin.sym} -200 180 0 0 {name=p7 lab=AZF}
C {ipin.sym} -200 210 0 0 {name=p8 lab=AZFB}
C {ipin.sym} -200 240 0 0 {name=p9 lab=AMPF}
C {ipin.sym} -200 270 0 0 {name=p10 lab=AMPFB}
C {ipin.sym} -200 300 0 0 {name=p11 lab=G4}
C {ipin.sym} -200 330 0 0 {name=p12 lab=G4B}
C {iopin.sym} -200 360 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -200 390 0 0 {name=p14 lab=VSSA}
T {input array} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CI1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=B}
T {C_in, 5 units} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=CI2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 280 30 0 1 {name=l4 lab=B}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CI3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=B}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CI4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=B}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CI5 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 1120 30 0 1 {name=l10 lab=B}
T {feedback array} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CF1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l11 lab=X}
C {lab_pin.sym} 0 390 0 1 {name=l12 lab=F}
T {C_f at gain 4} 30 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 360 0 0 {name=CF2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 330 0 1 {name=l13 lab=X}
C {lab_pin.sym} 280 390 0 1 {name=l14 lab=F2}
T {joins C_f at gain 1} 310 405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 360 0 0 {name=CF3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 330 0 1 {name=l15 lab=X}
C {lab_pin.sym} 560 390 0 1 {name=l16 lab=F2}
C {sg13g2_pr/cap_cmim.sym} 840 360 0 0 {name=CF4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 330 0 1 {name=l17 lab=X}
C {lab_pin.sym} 840 390 0 1 {name=l18 lab=F2}
T {gain switches} 0 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MG1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l19 lab=F2}
C {lab_pin.sym} -20 720 0 0 {name=l20 lab=G4B}
C {lab_pin.sym} 20 750 0 1 {name=l21 lab=F}
C {lab_pin.sym} 20 720 0 1 {name=l22 lab=VSSA}
T {F2 to F at gain 1} 30 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 720 0 0 {name=MG1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l23 lab=F}
C {lab_pin.sym} 260 720 0 0 {name=l24 lab=G4}
C {lab_pin.sym} 300 750 0 1 {name=l25 lab=F2}
C {lab_pin.sym} 300 720 0 1 {name=l26 lab=VDDA}
T {passes F up to the rail} 310 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 720 0 0 {name=MG4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l27 lab=F2}
C {lab_pin.sym} 540 720 0 0 {name=l28 lab=G4}
C {lab_pin.sym} 580 750 0 1 {name=l29 lab=X}
C {lab_pin.sym} 580 720 0 1 {name=l30 lab=VSSA}
T {shorts the three units at gain 4, carries no signal current} 590 765 0 0 0.2 0.2 {}
T {reset and plate switches} 0 990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MAZ l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l31 lab=X}
C {lab_pin.sym} -20 1080 0 0 {name=l32 lab=AZ}
C {lab_pin.sym} 20 1110 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 20 1080 0 1 {name=l34 lab=VSSA}
T {small, its charge lands on X} 30 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1080 0 0 {name=MAZD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1050 0 1 {name=l35 lab=X}
C {lab_pin.sym} 260 1080 0 0 {name=l36 lab=AZB}
C {lab_pin.sym} 300 1110 0 1 {name=l37 lab=X}
C {lab_pin.sym} 300 1080 0 1 {name=l38 lab=VSSA}
T {half-size dummy} 310 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1080 0 0 {name=MFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1050 0 1 {name=l39 lab=F}
C {lab_pin.sym} 540 1080 0 0 {name=l40 lab=AZF}
C {lab_pin.sym} 580 1110 0 1 {name=l41 lab=VAMP}
C {lab_pin.sym} 580 1080 0 1 {name=l42 lab=VSSA}
T {F held at VAMP} 590 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1080 0 0 {name=MFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l43 lab=VAMP}
C {lab_pin.sym} 820 1080 0 0 {name=l44 lab=AZFB}
C {lab_pin.sym} 860 1110 0 1 {name=l45 lab=F}
C {lab_pin.sym} 860 1080 0 1 {name=l46 lab=VDDA}
T {its charge lands on F, which is driven later} 870 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1080 0 0 {name=MAN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1050 0 1 {name=l47 lab=F}
C {lab_pin.sym} 1100 1080 0 0 {name=l48 lab=AMPF}
C {lab_pin.sym} 1140 1110 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1140 1080 0 1 {name=l50 lab=VSSA}
T {feedback path, kept wide} 1150 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1080 0 0 {name=MAP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1050 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 1380 1080 0 0 {name=l52 lab=AMPFB}
C {lab_pin.sym} 1420 1110 0 1 {name=l53 lab=F}
C {lab_pin.sym} 1420 1080 0 1 {name=l54 lab=VDDA}
T {carries F above 2 V} 1430 1125 0 0 0.2 0.2 {}
