v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=COL}
C {ipin.sym} -200 60 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -200 90 0 0 {name=p4 lab=SEL}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VRST}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VSSA}
T {pixel} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VRST}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {hard reset to VRST, its well on VDDA keeps the drain junction off after the kick} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=FOLLOWER}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSSA}
T {follower, column tau near 36 ns into 2.9 pF} 310 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=FOLLOWER}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=COL}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VSSA}
T {row select, its gate stops at VDDA, so wide to keep the swing linear} 590 45 0 0 0.2 0.2 {}
T {wire loads} 0 270 0 0 0.3 0.3 {}
C {jelcol_wire.sym} 0 360 0 0 {name=xw1 c=4f}
C {lab_pin.sym} 0 330 0 1 {name=l13 lab=SEL}
C {lab_pin.sym} 0 390 0 1 {name=l14 lab=VSSA}
T {row line segments} 30 405 0 0 0.2 0.2 {}
C {jelcol_wire.sym} 280 360 0 0 {name=xw2 c=4f}
C {lab_pin.sym} 280 330 0 1 {name=l15 lab=RSTB}
C {lab_pin.sym} 280 390 0 1 {name=l16 lab=VSSA}
C {jelcol_wire.sym} 560 360 0 0 {name=xw3 c=1f}
C {lab_pin.sym} 560 330 0 1 {name=l17 lab=FOLLOWER}
C {lab_pin.sym} 560 390 0 1 {name=l18 lab=VSSA}
