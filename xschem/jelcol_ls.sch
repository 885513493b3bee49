v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input inverter on VDDL, lv devices} -40 -300 0 0 0.2 0.2 {}
T {Pull-downs 4u/0.45u against pull-ups 0.5u/1u: at ss -40 C the 1.08 V gate
must overpower a PMOS at VDDA 3.6 V} 180 -320 0 0 0.2 0.2 {}
T {Output inverters 2u/1u for 100 fF phase lines} 580 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -260 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=INB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=HIGHB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=HIGH}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=HIGH}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=HIGHB}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=HIGHB}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=HIGH}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=HIGHB}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=HIGHB}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=HIGH}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l37 lab=OUTB}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=HIGH}
C {lab_pin.sym} 820 30 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l40 lab=VSSA}
C {jelcol_wire.sym} 1000 -100 0 0 {name=xw1 c=1f}
C {lab_pin.sym} 1000 -130 0 1 {name=l41 lab=INB}
C {lab_pin.sym} 1000 -70 0 1 {name=l42 lab=VSSA}
C {jelcol_wire.sym} 1120 -100 0 0 {name=xw2 c=2f}
C {lab_pin.sym} 1120 -130 0 1 {name=l43 lab=HIGH}
C {lab_pin.sym} 1120 -70 0 1 {name=l44 lab=VSSA}
C {jelcol_wire.sym} 1240 -100 0 0 {name=xw3 c=2f}
C {lab_pin.sym} 1240 -130 0 1 {name=l45 lab=HIGHB}
C {lab_pin.sym} 1240 -70 0 1 {name=l46 lab=VSSA}
