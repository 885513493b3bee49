v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jelcol_wire instances are estimated wire loads, removed once the block is extracted} -200 380 0 0 0.25 0.25 {}
T {input inverter on VDDL} -120 -240 0 0 0.2 0.2 {}
T {weak cross-coupled pull-ups} 330 -270 0 0 0.2 0.2 {}
T {pull-downs 4u, switch with a 1.08 V gate} 240 220 0 0 0.2 0.2 {}
T {against 3.6 V at ss -40 C} 240 235 0 0 0.2 0.2 {}
T {drivers for a 100 fF phase line} 700 -270 0 0 0.2 0.2 {}
N -200 -320 980 -320 {lab=VDDA}
N -200 300 980 300 {lab=VSSA}
N -200 -160 0 -160 {lab=VDDL}
N 0 -90 0 -160 {lab=VDDL}
N 0 -60 20 -60 {lab=VDDL}
N 20 -60 20 -90 {lab=VDDL}
N 0 -90 20 -90 {lab=VDDL}
N 0 60 20 60 {lab=VSSA}
N 20 60 20 90 {lab=VSSA}
N 0 90 20 90 {lab=VSSA}
N 0 90 0 300 {lab=VSSA}
N -40 -60 -40 60 {lab=IN}
N -200 0 -40 0 {lab=IN}
N -120 0 -120 160 {lab=IN}
N -120 160 260 160 {lab=IN}
N 0 -30 0 30 {lab=INB}
N 0 0 440 0 {lab=INB}
N 440 0 440 160 {lab=INB}
N 440 160 460 160 {lab=INB}
N 100 0 100 30 {lab=INB}
N 300 -320 300 -190 {lab=VDDA}
N 300 -160 280 -160 {lab=VDDA}
N 280 -160 280 -320 {lab=VDDA}
N 500 -320 500 -190 {lab=VDDA}
N 500 -160 520 -160 {lab=VDDA}
N 520 -160 520 -320 {lab=VDDA}
N 300 -130 300 130 {lab=HIGHB}
N 500 -130 500 130 {lab=HIGH}
N 340 -160 500 -80 {lab=HIGH}
N 460 -160 300 -80 {lab=HIGHB}
N 300 190 300 300 {lab=VSSA}
N 300 160 320 160 {lab=VSSA}
N 320 160 320 300 {lab=VSSA}
N 500 190 500 300 {lab=VSSA}
N 500 160 520 160 {lab=VSSA}
N 520 160 520 300 {lab=VSSA}
N 300 -40 240 -40 {lab=HIGHB}
N 500 40 660 40 {lab=HIGH}
N 600 40 600 100 {lab=HIGH}
N 600 160 600 300 {lab=VSSA}
N 660 -160 660 160 {lab=HIGH}
N 700 -320 700 -190 {lab=VDDA}
N 700 -130 700 130 {lab=OUTB}
N 700 190 700 300 {lab=VSSA}
N 700 -160 720 -160 {lab=VDDA}
N 720 -160 720 -320 {lab=VDDA}
N 700 160 720 160 {lab=VSSA}
N 720 160 720 300 {lab=VSSA}
N 700 0 760 0 {lab=OUTB}
N 860 -160 860 160 {lab=HIGHB}
N 860 -40 840 -40 {lab=HIGHB}
N 900 -320 900 -190 {lab=VDDA}
N 900 -130 900 130 {lab=OUT}
N 900 190 900 300 {lab=VSSA}
N 900 -160 920 -160 {lab=VDDA}
N 920 -160 920 -320 {lab=VDDA}
N 900 160 920 160 {lab=VSSA}
N 920 160 920 300 {lab=VSSA}
N 900 0 980 0 {lab=OUT}
C {iopin.sym} -200 -320 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 300 2 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 -160 2 0 {name=p3 lab=VDDL}
C {ipin.sym} -200 0 0 0 {name=p4 lab=IN}
C {opin.sym} 760 0 0 0 {name=p5 lab=OUTB}
C {opin.sym} 980 0 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 160 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 160 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -160 0 1 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -160 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -160 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 160 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -160 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 160 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -40 0 0 {name=l1 sig_type=std_logic lab=HIGHB}
C {jelcol_wire.sym} 100 60 0 0 {name=xw1 c=1f}
C {lab_pin.sym} 100 90 3 0 {name=l2 sig_type=std_logic lab=VSSA}
C {jelcol_wire.sym} 600 130 0 0 {name=xw2 c=2f}
C {jelcol_wire.sym} 210 -40 1 0 {name=xw3 c=2f}
C {lab_pin.sym} 180 -40 0 0 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=INB}
C {lab_wire.sym} 300 60 0 1 {name=l5 sig_type=std_logic lab=HIGHB}
C {lab_wire.sym} 500 80 0 1 {name=l6 sig_type=std_logic lab=HIGH}
