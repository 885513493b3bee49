v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset PMOS: small, hard reset pulls PD to the full VDDA} 60 -240 0 0 0.2 0.2 {}
T {Follower 2u/0.6u: column tau near 36 ns into 2.9 pF at 10 uA,
reset level above 1.6 V at ss 3.0 V -40 C} 60 -40 0 0 0.2 0.2 {}
T {Row select 8u/0.45u: its gate stops at VDDA, so a narrow device
compresses the top of the swing. 8u keeps the follower INL under 0.2 %.} 60 160 0 0 0.2 0.2 {}
T {Row line segments and follower source} 300 -200 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=COL}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SEL}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=FOLLOWER}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=FOLLOWER}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=COL}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSSA}
C {jelcol_wire.sym} 300 -100 0 0 {name=xw1 c=4f}
C {lab_pin.sym} 300 -130 0 1 {name=l13 lab=SEL}
C {lab_pin.sym} 300 -70 0 1 {name=l14 lab=VSSA}
C {jelcol_wire.sym} 420 -100 0 0 {name=xw2 c=4f}
C {lab_pin.sym} 420 -130 0 1 {name=l15 lab=RSTB}
C {lab_pin.sym} 420 -70 0 1 {name=l16 lab=VSSA}
C {jelcol_wire.sym} 540 -100 0 0 {name=xw3 c=1f}
C {lab_pin.sym} 540 -130 0 1 {name=l17 lab=FOLLOWER}
C {lab_pin.sym} 540 -70 0 1 {name=l18 lab=VSSA}
