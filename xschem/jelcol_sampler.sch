v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wiring comes from the extracted layout of jelcol_core} -440 280 0 0 0.25 0.25 {}
T {C_S, 22 units of 40 fF} -420 -140 0 0 0.2 0.2 {}
T {bottom plates on COL} -420 -125 0 0 0.2 0.2 {}
T {trim unit at full size for the drawn core} -230 150 0 0 0.2 0.2 {}
T {clamp to VM} 140 -310 0 0 0.2 0.2 {}
T {PMOS twice the NMOS, carries A above 2.2 V} 140 -295 0 0 0.2 0.2 {}
T {transfer to the input array} 440 -240 0 0 0.2 0.2 {}
T {PMOS twice the NMOS, cancels its charge at VM} 440 -225 0 0 0.2 0.2 {}
N -440 -340 640 -340 {lab=VDDA}
N -440 200 640 200 {lab=VSSA}
N -440 0 -330 0 {lab=COL}
N -360 0 -360 130 {lab=COL}
N -360 130 -330 130 {lab=COL}
N -270 0 240 0 {lab=A}
N -240 0 -240 130 {lab=A}
N -270 130 -240 130 {lab=A}
N -70 -260 -200 -260 {lab=A}
N -70 -100 -200 -100 {lab=A}
N -200 -260 -200 0 {lab=A}
N -10 -260 120 -260 {lab=VM}
N -10 -100 120 -100 {lab=VM}
N 120 -260 120 -100 {lab=VM}
N 120 -180 200 -180 {lab=VM}
N -40 -220 -40 -200 {lab=CLAMPB}
N -40 -200 -80 -200 {lab=CLAMPB}
N -40 -140 -40 -160 {lab=CLAMP}
N -40 -160 -80 -160 {lab=CLAMP}
N -40 -260 -40 -340 {lab=VDDA}
N -40 -100 -40 200 {lab=VSSA}
N 240 -80 370 -80 {lab=A}
N 240 80 370 80 {lab=A}
N 240 -80 240 80 {lab=A}
N 430 -80 560 -80 {lab=B}
N 430 80 560 80 {lab=B}
N 560 -80 560 80 {lab=B}
N 560 0 640 0 {lab=B}
N 400 -40 400 -20 {lab=XFERB}
N 400 -20 360 -20 {lab=XFERB}
N 400 40 400 20 {lab=XFER}
N 400 20 360 20 {lab=XFER}
N 400 -80 400 -340 {lab=VDDA}
N 400 80 400 200 {lab=VSSA}
N 100 0 100 120 {lab=A}
N 100 180 100 200 {lab=VSSA}
N 600 0 600 120 {lab=B}
N 600 180 600 200 {lab=VSSA}
C {iopin.sym} -440 -340 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -440 200 2 0 {name=p2 lab=VSSA}
C {iopin.sym} -440 0 2 0 {name=p3 lab=COL}
C {iopin.sym} 640 0 0 0 {name=p4 lab=B}
C {ipin.sym} 200 -180 2 0 {name=p5 lab=VM}
C {ipin.sym} -80 -200 0 0 {name=p6 lab=CLAMPB}
C {ipin.sym} -80 -160 0 0 {name=p7 lab=CLAMP}
C {ipin.sym} 360 -20 0 0 {name=p8 lab=XFERB}
C {ipin.sym} 360 20 0 0 {name=p9 lab=XFER}
C {sg13g2_pr/cap_cmim.sym} -300 0 1 0 {name=CS[21:0] model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 130 1 0 {name=CST model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -240 1 1 {name=MCP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 -120 3 1 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 3 0 {name=MXP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 1 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=A}
