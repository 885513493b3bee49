v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=COL}
C {iopin.sym} -200 30 0 0 {name=p2 lab=B}
C {ipin.sym} -200 60 0 0 {name=p3 lab=VM}
C {ipin.sym} -200 90 0 0 {name=p4 lab=CLAMP}
C {ipin.sym} -200 120 0 0 {name=p5 lab=CLAMPB}
C {ipin.sym} -200 150 0 0 {name=p6 lab=XFER}
C {ipin.sym} -200 180 0 0 {name=p7 lab=XFERB}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 240 0 0 {name=p9 lab=VSSA}
T {sampling capacitor} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS model=cap_cmim w=5.2e-6 l=5.2e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=COL}
T {C_S, 22 units, bottom plate on the column line} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=CST model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 280 30 0 1 {name=l4 lab=COL}
T {fractional unit, trims k to 0.800} 310 45 0 0 0.2 0.2 {}
T {switches} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 360 0 0 {name=l6 lab=CLAMP}
C {lab_pin.sym} 20 390 0 1 {name=l7 lab=VM}
C {lab_pin.sym} 20 360 0 1 {name=l8 lab=VSSA}
T {clamp gate} 30 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 360 0 0 {name=MCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l9 lab=VM}
C {lab_pin.sym} 260 360 0 0 {name=l10 lab=CLAMPB}
C {lab_pin.sym} 300 390 0 1 {name=l11 lab=A}
C {lab_pin.sym} 300 360 0 1 {name=l12 lab=VDDA}
T {carries A above 2.2 V} 310 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 360 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l13 lab=B}
C {lab_pin.sym} 540 360 0 0 {name=l14 lab=XFER}
C {lab_pin.sym} 580 390 0 1 {name=l15 lab=A}
C {lab_pin.sym} 580 360 0 1 {name=l16 lab=VSSA}
T {transfer gate} 590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=MXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l17 lab=A}
C {lab_pin.sym} 820 360 0 0 {name=l18 lab=XFERB}
C {lab_pin.sym} 860 390 0 1 {name=l19 lab=B}
C {lab_pin.sym} 860 360 0 1 {name=l20 lab=VDDA}
T {twice the NMOS, cancels its charge at VM} 870 405 0 0 0.2 0.2 {}
T {wire loads} 0 630 0 0 0.3 0.3 {}
C {jelcol_wire.sym} 0 720 0 0 {name=xw1 c=8f}
C {lab_pin.sym} 0 690 0 1 {name=l21 lab=A}
C {lab_pin.sym} 0 750 0 1 {name=l22 lab=VSSA}
C {jelcol_wire.sym} 280 720 0 0 {name=xw2 c=8f}
C {lab_pin.sym} 280 690 0 1 {name=l23 lab=B}
C {lab_pin.sym} 280 750 0 1 {name=l24 lab=VSSA}
