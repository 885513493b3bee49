v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jelcol_wire instances are estimated wire loads, removed once the block is extracted} -320 400 0 0 0.25 0.25 {}
T {hard reset to VRST, below its well on VDDA} 50 -190 0 0 0.2 0.2 {}
T {long to cut hot leakage and mismatch} 50 -175 0 0 0.2 0.2 {}
T {follower, column tau near 36 ns into 2.9 pF} 240 -60 0 0 0.2 0.2 {}
T {1.58 V reset read at ss, -40 C} 240 -45 0 0 0.2 0.2 {}
T {row select, its gate stops at VDDA} 330 130 0 0 0.2 0.2 {}
T {wide to keep the swing linear} 330 145 0 0 0.2 0.2 {}
T {row line segment} -250 -30 0 0 0.2 0.2 {}
N -320 -240 320 -240 {lab=VDDA}
N -320 320 320 320 {lab=VSSA}
N -320 -200 0 -200 {lab=VRST}
N 0 -200 0 -170 {lab=VRST}
N 0 -140 20 -140 {lab=VDDA}
N 20 -140 20 -240 {lab=VDDA}
N -320 -140 -40 -140 {lab=RSTB}
N -260 -140 -260 -110 {lab=RSTB}
N -260 -50 -260 320 {lab=VSSA}
N 0 -110 0 60 {lab=PD}
N -100 60 0 60 {lab=PD}
N 0 -20 140 -20 {lab=PD}
N 180 -50 180 -240 {lab=VDDA}
N 180 -20 200 -20 {lab=VSSA}
N 200 -20 200 320 {lab=VSSA}
N 180 10 180 70 {lab=FOLLOWER}
N 180 100 160 100 {lab=VSSA}
N 160 100 160 320 {lab=VSSA}
N 220 100 320 100 {lab=SEL}
N 280 100 280 150 {lab=SEL}
N 280 210 280 320 {lab=VSSA}
N 180 130 180 220 {lab=COL}
N 180 40 100 40 {lab=FOLLOWER}
N 100 100 100 320 {lab=VSSA}
C {iopin.sym} -320 -240 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -320 320 2 0 {name=p2 lab=VSSA}
C {ipin.sym} -320 -140 0 0 {name=p3 lab=RSTB}
C {ipin.sym} -320 -200 0 0 {name=p7 lab=VRST}
C {ipin.sym} -100 60 0 0 {name=p4 lab=PD}
C {ipin.sym} 320 100 2 0 {name=p5 lab=SEL}
C {iopin.sym} 180 220 1 0 {name=p6 lab=COL}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -140 0 0 {name=M1 l=1.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -20 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 1 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 180 40 0 1 {name=l1 sig_type=std_logic lab=FOLLOWER}
C {jelcol_wire.sym} 280 180 0 0 {name=xw1 c=4f}
C {jelcol_wire.sym} -260 -80 0 0 {name=xw2 c=4f}
C {jelcol_wire.sym} 100 70 0 0 {name=xw3 c=1f}
