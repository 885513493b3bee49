v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded sink, two units of 5 uA. The bias block mirrors these exact sizes.} -40 -320 0 0 0.2 0.2 {}
T {Bottom 4u/2u} -40 50 0 0 0.2 0.2 {}
T {Cascode 4u/0.5u} -40 -150 0 0 0.2 0.2 {}
T {Floor follower 4u/0.5u, replica held in the bias block} 380 -300 0 0 0.2 0.2 {}
T {Gate switch from VAE, minimum devices} 580 -280 0 0 0.2 0.2 {}
T {Gate pull-down while AE is off} 580 60 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=COL}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=VBN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VBNC}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VAE}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=AE}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=AEB}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=SINK1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=SINK1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=COL}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 220 -170 0 1 {name=l11 lab=SINK2}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=SINK2}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=FLOOR}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=COL}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=VAE}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=AE}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=FLOOR}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l25 lab=VAE}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=AEB}
C {lab_pin.sym} 820 -170 0 1 {name=l27 lab=FLOOR}
C {lab_pin.sym} 820 -200 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=FLOOR}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=AEB}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSSA}
C {jelcol_wire.sym} 1000 -100 0 0 {name=xw1 c=1f}
C {lab_pin.sym} 1000 -130 0 1 {name=l33 lab=SINK1}
C {lab_pin.sym} 1000 -70 0 1 {name=l34 lab=VSSA}
C {jelcol_wire.sym} 1120 -100 0 0 {name=xw2 c=1f}
C {lab_pin.sym} 1120 -130 0 1 {name=l35 lab=SINK2}
C {lab_pin.sym} 1120 -70 0 1 {name=l36 lab=VSSA}
C {jelcol_wire.sym} 1240 -100 0 0 {name=xw3 c=2f}
C {lab_pin.sym} 1240 -130 0 1 {name=l37 lab=FLOOR}
C {lab_pin.sym} 1240 -70 0 1 {name=l38 lab=VSSA}
