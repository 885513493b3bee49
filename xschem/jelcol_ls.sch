v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 30 0 0 {name=p2 lab=OUT}
C {opin.sym} -200 60 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -200 90 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -200 120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VSSA}
T {input inverter} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {input inverter on VDDL} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSSA}
T {latch} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=HIGHB}
C {lab_pin.sym} -20 360 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 390 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=VSSA}
T {pull-downs 4u, switch with a 1.08 V gate against 3.6 V at ss -40 C} 30 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 360 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l13 lab=HIGH}
C {lab_pin.sym} 260 360 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 300 390 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 300 360 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 360 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 540 360 0 0 {name=l18 lab=HIGH}
C {lab_pin.sym} 580 390 0 1 {name=l19 lab=HIGHB}
C {lab_pin.sym} 580 360 0 1 {name=l20 lab=VDDA}
T {weak cross-coupled pull-ups} 590 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 360 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 820 360 0 0 {name=l22 lab=HIGHB}
C {lab_pin.sym} 860 390 0 1 {name=l23 lab=HIGH}
C {lab_pin.sym} 860 360 0 1 {name=l24 lab=VDDA}
T {output drivers} 0 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} -20 720 0 0 {name=l26 lab=HIGHB}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=VDDA}
T {drives a 100 fF phase line} 30 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 720 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 260 720 0 0 {name=l30 lab=HIGHB}
C {lab_pin.sym} 300 750 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 300 720 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 720 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 540 720 0 0 {name=l34 lab=HIGH}
C {lab_pin.sym} 580 750 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 580 720 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 820 720 0 0 {name=l38 lab=HIGH}
C {lab_pin.sym} 860 750 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 860 720 0 1 {name=l40 lab=VSSA}
T {wire loads} 0 990 0 0 0.3 0.3 {}
C {jelcol_wire.sym} 0 1080 0 0 {name=xw1 c=1f}
C {lab_pin.sym} 0 1050 0 1 {name=l41 lab=INB}
C {lab_pin.sym} 0 1110 0 1 {name=l42 lab=VSSA}
C {jelcol_wire.sym} 280 1080 0 0 {name=xw2 c=2f}
C {lab_pin.sym} 280 1050 0 1 {name=l43 lab=HIGH}
C {lab_pin.sym} 280 1110 0 1 {name=l44 lab=VSSA}
C {jelcol_wire.sym} 560 1080 0 0 {name=xw3 c=2f}
C {lab_pin.sym} 560 1050 0 1 {name=l45 lab=HIGHB}
C {lab_pin.sym} 560 1110 0 1 {name=l46 lab=VSSA}
