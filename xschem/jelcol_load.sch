v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jelcol_wire instances are estimated wire loads, removed once the block is extracted} -360 280 0 0 0.25 0.25 {}
T {cascodes, two units, 16u for a low vdsat hot} -120 -40 0 0 0.2 0.2 {}
T {biased by the bias block} -120 -25 0 0 0.2 0.2 {}
T {sinks, two units of 5 uA} -120 155 0 0 0.2 0.2 {}
T {4u/2u, the bias block's input diode unit MR1} -120 170 0 0 0.2 0.2 {}
T {anti-eclipse follower} 580 -300 0 0 0.2 0.2 {}
T {replica in the bias block} 580 -285 0 0 0.2 0.2 {}
T {gate switch from VAE, no current} -100 -390 0 0 0.2 0.2 {}
T {0.45u, the shortest hv gate} -100 -375 0 0 0.2 0.2 {}
T {gate pull-down while AE is off} 400 -125 0 0 0.2 0.2 {}
T {0.5u/0.45u, the shortest hv gate} 400 -110 0 0 0.2 0.2 {}
N -360 -420 580 -420 {lab=VDDA}
N -360 200 580 200 {lab=VSSA}
N -360 -100 540 -100 {lab=COL}
N -160 -100 -160 -30 {lab=COL}
N -160 30 -160 90 {lab=SINK[1:0]}
N -160 150 -160 200 {lab=VSSA}
N -160 0 -140 0 {lab=VSSA}
N -160 120 -140 120 {lab=VSSA}
N -140 0 -140 200 {lab=VSSA}
N -320 0 -200 0 {lab=VBNC}
N -320 120 -200 120 {lab=VBN}
N -160 60 -200 60 {lab=SINK[1:0]}
N 10 -320 -100 -320 {lab=VAE}
N 10 -160 -100 -160 {lab=VAE}
N -100 -320 -100 -160 {lab=VAE}
N -100 -240 -160 -240 {lab=VAE}
N 70 -320 160 -320 {lab=FLOOR}
N 70 -160 160 -160 {lab=FLOOR}
N 160 -320 160 -160 {lab=FLOOR}
N 160 -240 500 -240 {lab=FLOOR}
N 40 -280 40 -260 {lab=AEB}
N 40 -260 0 -260 {lab=AEB}
N 40 -200 40 -220 {lab=AE}
N 40 -220 0 -220 {lab=AE}
N 40 -320 40 -420 {lab=VDDA}
N 40 -160 40 200 {lab=VSSA}
N 540 -270 540 -420 {lab=VDDA}
N 540 -210 540 -100 {lab=COL}
N 540 -240 560 -240 {lab=VSSA}
N 560 -240 560 200 {lab=VSSA}
N 360 -190 360 -240 {lab=FLOOR}
N 360 -160 340 -160 {lab=VSSA}
N 340 -160 340 -130 {lab=VSSA}
N 220 -130 360 -130 {lab=VSSA}
N 360 -130 360 200 {lab=VSSA}
N 400 -160 430 -160 {lab=AEB}
N 220 -240 220 -210 {lab=FLOOR}
N 220 -150 220 -130 {lab=VSSA}
C {iopin.sym} -360 -420 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -360 200 2 0 {name=p2 lab=VSSA}
C {iopin.sym} -360 -100 2 0 {name=p3 lab=COL}
C {ipin.sym} -320 0 0 0 {name=p4 lab=VBNC}
C {ipin.sym} -320 120 0 0 {name=p5 lab=VBN}
C {ipin.sym} -160 -240 0 0 {name=p6 lab=VAE}
C {ipin.sym} 0 -260 0 0 {name=p7 lab=AEB}
C {ipin.sym} 0 -220 0 0 {name=p8 lab=AE}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 0 0 0 {name=MC[1:0] l=0.5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 120 0 0 {name=MS[1:0] l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 3 0 {name=MAEP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -180 3 1 {name=MAEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -240 0 0 {name=MAE l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -160 0 1 {name=MAEOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -160 0 1 {name=l1 sig_type=std_logic lab=AEB}
C {lab_pin.sym} -260 60 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} -160 50 0 1 {name=l3 sig_type=std_logic lab=SINK[1:0]}
C {lab_wire.sym} 460 -240 0 0 {name=l4 sig_type=std_logic lab=FLOOR}
C {jelcol_wire.sym} -230 60 1 0 {name=xws[1:0] c=1f}
C {jelcol_wire.sym} 220 -180 0 0 {name=xwf c=2f}
