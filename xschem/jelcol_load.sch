v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=COL}
C {ipin.sym} -200 30 0 0 {name=p2 lab=VBN}
C {ipin.sym} -200 60 0 0 {name=p3 lab=VBNC}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VAE}
C {ipin.sym} -200 120 0 0 {name=p5 lab=AE}
C {ipin.sym} -200 150 0 0 {name=p6 lab=AEB}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSSA}
T {cascoded sink, two units} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SINK1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {cascode unit, mirrored by the bias block} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=SINK1}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSSA}
T {sink unit, 5 uA} 310 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=COL}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=SINK2}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=SINK2}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=VSSA}
T {anti-eclipse floor} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=FLOOR}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=COL}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VSSA}
T {anti-eclipse follower, replica in the bias block} 30 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l21 lab=VAE}
C {lab_pin.sym} 260 360 0 0 {name=l22 lab=AE}
C {lab_pin.sym} 300 390 0 1 {name=l23 lab=FLOOR}
C {lab_pin.sym} 300 360 0 1 {name=l24 lab=VSSA}
T {gate switch from VAE, no current} 310 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 360 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l25 lab=VAE}
C {lab_pin.sym} 540 360 0 0 {name=l26 lab=AEB}
C {lab_pin.sym} 580 390 0 1 {name=l27 lab=FLOOR}
C {lab_pin.sym} 580 360 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 360 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l29 lab=FLOOR}
C {lab_pin.sym} 820 360 0 0 {name=l30 lab=AEB}
C {lab_pin.sym} 860 390 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 860 360 0 1 {name=l32 lab=VSSA}
T {gate pull-down while AE is off} 870 405 0 0 0.2 0.2 {}
T {wire loads} 0 630 0 0 0.3 0.3 {}
C {jelcol_wire.sym} 0 720 0 0 {name=xw1 c=1f}
C {lab_pin.sym} 0 690 0 1 {name=l33 lab=SINK1}
C {lab_pin.sym} 0 750 0 1 {name=l34 lab=VSSA}
C {jelcol_wire.sym} 280 720 0 0 {name=xw2 c=1f}
C {lab_pin.sym} 280 690 0 1 {name=l35 lab=SINK2}
C {lab_pin.sym} 280 750 0 1 {name=l36 lab=VSSA}
C {jelcol_wire.sym} 560 720 0 0 {name=xw3 c=2f}
C {lab_pin.sym} 560 690 0 1 {name=l37 lab=FLOOR}
C {lab_pin.sym} 560 750 0 1 {name=l38 lab=VSSA}
