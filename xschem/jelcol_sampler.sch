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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CS1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=COL}
T {C_S, 22 units, bottom plate on the column line} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=CS2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=A}
C {lab_pin.sym} 280 30 0 1 {name=l4 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CS3 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 560 30 0 1 {name=l6 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CS4 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 lab=A}
C {lab_pin.sym} 840 30 0 1 {name=l8 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CS5 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 1120 30 0 1 {name=l10 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CS6 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l11 lab=A}
C {lab_pin.sym} 1400 30 0 1 {name=l12 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CS7 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 lab=A}
C {lab_pin.sym} 1680 30 0 1 {name=l14 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=CS8 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l15 lab=A}
C {lab_pin.sym} 1960 30 0 1 {name=l16 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CS9 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=A}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 280 200 0 0 {name=CS10 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l19 lab=A}
C {lab_pin.sym} 280 230 0 1 {name=l20 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=CS11 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l21 lab=A}
C {lab_pin.sym} 560 230 0 1 {name=l22 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 840 200 0 0 {name=CS12 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l23 lab=A}
C {lab_pin.sym} 840 230 0 1 {name=l24 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CS13 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l25 lab=A}
C {lab_pin.sym} 1120 230 0 1 {name=l26 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CS14 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l27 lab=A}
C {lab_pin.sym} 1400 230 0 1 {name=l28 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1680 200 0 0 {name=CS15 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=l29 lab=A}
C {lab_pin.sym} 1680 230 0 1 {name=l30 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1960 200 0 0 {name=CS16 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 170 0 1 {name=l31 lab=A}
C {lab_pin.sym} 1960 230 0 1 {name=l32 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CS17 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l33 lab=A}
C {lab_pin.sym} 0 430 0 1 {name=l34 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 280 400 0 0 {name=CS18 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l35 lab=A}
C {lab_pin.sym} 280 430 0 1 {name=l36 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=CS19 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 1 {name=l37 lab=A}
C {lab_pin.sym} 560 430 0 1 {name=l38 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 840 400 0 0 {name=CS20 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l39 lab=A}
C {lab_pin.sym} 840 430 0 1 {name=l40 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=CS21 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l41 lab=A}
C {lab_pin.sym} 1120 430 0 1 {name=l42 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=CS22 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l43 lab=A}
C {lab_pin.sym} 1400 430 0 1 {name=l44 lab=COL}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=CST model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1680 430 0 1 {name=l46 lab=COL}
T {fractional unit, trims k to 0.800} 1710 445 0 0 0.2 0.2 {}
T {switches} 0 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=A}
C {lab_pin.sym} -20 760 0 0 {name=l48 lab=CLAMP}
C {lab_pin.sym} 20 790 0 1 {name=l49 lab=VM}
C {lab_pin.sym} 20 760 0 1 {name=l50 lab=VSSA}
T {clamp gate} 30 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 760 0 0 {name=MCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 730 0 1 {name=l51 lab=VM}
C {lab_pin.sym} 260 760 0 0 {name=l52 lab=CLAMPB}
C {lab_pin.sym} 300 790 0 1 {name=l53 lab=A}
C {lab_pin.sym} 300 760 0 1 {name=l54 lab=VDDA}
T {carries A above 2.2 V} 310 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 760 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l55 lab=B}
C {lab_pin.sym} 540 760 0 0 {name=l56 lab=XFER}
C {lab_pin.sym} 580 790 0 1 {name=l57 lab=A}
C {lab_pin.sym} 580 760 0 1 {name=l58 lab=VSSA}
T {transfer gate} 590 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 760 0 0 {name=MXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 730 0 1 {name=l59 lab=A}
C {lab_pin.sym} 820 760 0 0 {name=l60 lab=XFERB}
C {lab_pin.sym} 860 790 0 1 {name=l61 lab=B}
C {lab_pin.sym} 860 760 0 1 {name=l62 lab=VDDA}
T {twice the NMOS, cancels its charge at VM} 870 805 0 0 0.2 0.2 {}
