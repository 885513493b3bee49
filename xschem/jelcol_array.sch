v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wiring comes from the extracted layout of jelcol_core} -560 380 0 0 0.25 0.25 {}
T {OTA (jelcol_core)} 150 30 0 0 0.25 0.25 {}
T {C_in, 5 units of 40 fF} -480 -60 0 0 0.2 0.2 {}
T {C_f at gain 4, one unit at 4.97 um} -380 -540 0 0 0.2 0.2 {}
T {the layout adds about 3 fF from F2 at gain 4} -380 -525 0 0 0.2 0.2 {}
T {join C_f at gain 1, three units} -380 -300 0 0 0.2 0.2 {}
T {F held at VAMP in amplifier reset} 300 -720 0 0 0.2 0.2 {}
T {its charge lands on F, which is driven later} 300 -705 0 0 0.2 0.2 {}
T {feedback path, kept wide} 580 -530 0 0 0.2 0.2 {}
T {PMOS carries F above 2 V} 580 -515 0 0 0.2 0.2 {}
T {F2 to F at gain 1} -220 -440 0 0 0.2 0.2 {}
T {PMOS passes F up to the rail} -220 -425 0 0 0.2 0.2 {}
T {parks F2 on X at gain 4} -200 30 0 0 0.2 0.2 {}
T {0.5u, no signal current} -200 45 0 0 0.2 0.2 {}
T {1.8u, pole with X past the reset loop's crossover} 240 -150 0 0 0.2 0.2 {}
T {dummy on AZFB, takes back the charge while X floats} -40 160 0 0 0.2 0.2 {}
T {0.75u, sized on the dark output} -40 175 0 0 0.2 0.2 {}
N -560 -760 640 -760 {lab=VDDA}
N -560 300 640 300 {lab=VSSA}
N -560 0 -450 0 {lab=B}
N -390 0 140 0 {lab=X}
N -360 -480 -360 0 {lab=X}
N -360 -480 -330 -480 {lab=X}
N -270 -480 40 -480 {lab=F}
N -360 -240 -330 -240 {lab=X}
N -270 -240 -200 -240 {lab=F2}
N 40 -700 40 -160 {lab=F}
N 130 -700 40 -700 {lab=F}
N 130 -540 40 -540 {lab=F}
N 190 -700 260 -700 {lab=VAMP}
N 190 -540 260 -540 {lab=VAMP}
N 260 -700 260 -540 {lab=VAMP}
N 260 -620 300 -620 {lab=VAMP}
N 160 -660 160 -640 {lab=AZFB}
N 160 -640 120 -640 {lab=AZFB}
N 160 -580 160 -600 {lab=AZF}
N 160 -600 120 -600 {lab=AZF}
N 160 -700 160 -760 {lab=VDDA}
N 160 -540 160 -510 {lab=VSSA}
N 160 -510 200 -510 {lab=VSSA}
N 40 -400 260 -400 {lab=F}
N 370 -480 260 -480 {lab=F}
N 370 -320 260 -320 {lab=F}
N 260 -480 260 -320 {lab=F}
N 430 -480 560 -480 {lab=OUT}
N 430 -320 560 -320 {lab=OUT}
N 560 -480 560 0 {lab=OUT}
N 300 0 560 0 {lab=OUT}
N 400 -440 400 -420 {lab=AMPFB}
N 400 -420 360 -420 {lab=AMPFB}
N 400 -360 400 -380 {lab=AMPF}
N 400 -380 360 -380 {lab=AMPF}
N 400 -480 400 -760 {lab=VDDA}
N 400 -320 400 300 {lab=VSSA}
N -110 -320 -200 -320 {lab=F2}
N -110 -160 -200 -160 {lab=F2}
N -200 -320 -200 -130 {lab=F2}
N -200 -130 -280 -130 {lab=F2}
N -50 -320 40 -320 {lab=F}
N -50 -160 40 -160 {lab=F}
N -80 -280 -80 -260 {lab=G4}
N -80 -260 -120 -260 {lab=G4}
N -80 -200 -80 -220 {lab=G4B}
N -80 -220 -120 -220 {lab=G4B}
N -80 -320 -80 -340 {lab=VDDA}
N -80 -340 -100 -340 {lab=VDDA}
N -80 -160 -80 300 {lab=VSSA}
N -120 -110 -120 -130 {lab=F2}
N -120 -130 -200 -130 {lab=F2}
N -120 -50 -120 0 {lab=X}
N -120 -80 -80 -80 {lab=VSSA}
N -160 -80 -180 -80 {lab=G4}
N -280 -70 -280 -50 {lab=VSSA}
N 100 -400 100 -370 {lab=F}
N 100 -310 100 -290 {lab=VSSA}
N 100 -290 120 -290 {lab=VSSA}
N 170 -60 120 -60 {lab=X}
N 120 -60 120 0 {lab=X}
N 230 -60 320 -60 {lab=OUT}
N 320 -60 320 0 {lab=OUT}
N 200 -100 200 -130 {lab=AZ}
N 200 -130 160 -130 {lab=AZ}
N 200 -60 200 300 {lab=VSSA}
N -30 50 -30 0 {lab=X}
N -30 110 -30 140 {lab=X}
N -30 140 120 140 {lab=X}
N 120 140 120 0 {lab=X}
N 10 80 30 80 {lab=AZFB}
N -30 80 -50 80 {lab=VSSA}
N -50 80 -50 300 {lab=VSSA}
N -300 0 -300 120 {lab=X}
N -300 180 -300 300 {lab=VSSA}
C {iopin.sym} -560 -760 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -560 300 2 0 {name=p2 lab=VSSA}
C {iopin.sym} -560 0 2 0 {name=p3 lab=B}
C {iopin.sym} 140 0 0 0 {name=p4 lab=X}
C {iopin.sym} 300 0 2 0 {name=p5 lab=OUT}
C {ipin.sym} 300 -620 2 0 {name=p6 lab=VAMP}
C {ipin.sym} 120 -640 0 0 {name=p7 lab=AZFB}
C {ipin.sym} 120 -600 0 0 {name=p8 lab=AZF}
C {ipin.sym} 360 -420 0 0 {name=p9 lab=AMPFB}
C {ipin.sym} 360 -380 0 0 {name=p10 lab=AMPF}
C {ipin.sym} -120 -260 0 0 {name=p11 lab=G4}
C {ipin.sym} -120 -220 0 0 {name=p12 lab=G4B}
C {ipin.sym} 160 -130 0 0 {name=p13 lab=AZ}
C {lab_pin.sym} 30 80 2 0 {name=l20 sig_type=std_logic lab=AZFB}
C {sg13g2_pr/cap_cmim.sym} -420 0 1 0 {name=CI[4:0] model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -480 3 0 {name=CF1 model=cap_cmim w=4.97e-6 l=4.97e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 -240 3 0 {name=CF[4:2] model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -680 1 1 {name=MFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -560 3 1 {name=MFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -460 1 1 {name=MAP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -340 3 1 {name=MAN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -300 1 1 {name=MG1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -180 3 1 {name=MG1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -80 0 0 {name=MG4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 3 1 {name=MAZ l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -10 80 0 1 {name=MAZD l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -510 0 1 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 -340 0 0 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -180 -80 0 0 {name=l3 sig_type=std_logic lab=G4}
C {lab_pin.sym} -280 -50 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 -290 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 0 -480 0 0 {name=l6 sig_type=std_logic lab=F}
C {lab_wire.sym} -240 -240 0 0 {name=l7 sig_type=std_logic lab=F2}
C {lab_wire.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=X}
