v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wiring comes from the extracted layout of jelcol_core} -200 290 0 0 0.25 0.25 {}
T {tail, 16 units of 5 uA} 400 -370 0 0 0.2 0.2 {}
T {80 uA, set by settling at ss, 105 C} 400 -350 0 0 0.2 0.2 {}
T {gm 380 uS at ss 105 C} 60 -170 0 0 0.2 0.2 {}
T {about 85 fF on X} 60 -155 0 0 0.2 0.2 {}
T {body on source for headroom} 410 -170 0 0 0.2 0.2 {}
T {mirror, 40 uA a side} -290 -370 0 0 0.2 0.2 {}
T {l=1u for matching} -290 -355 0 0 0.2 0.2 {}
T {low-voltage cascode} -290 -255 0 0 0.2 0.2 {}
T {OUT up to VDDA - 0.6 V} 700 -255 0 0 0.2 0.2 {}
T {cascode, 7 units a side} -290 -100 0 0 0.2 0.2 {}
T {sinks, 16 units of 5 uA a side} -290 120 0 0 0.2 0.2 {}
T {match the tail units} -290 135 0 0 0.2 0.2 {}
N -200 -400 600 -400 {lab=VDDA}
N -200 200 760 200 {lab=VSSA}
N 0 -400 0 -350 {lab=VDDA}
N 0 -290 0 -250 {lab=PL}
N 0 -190 0 -90 {lab=ML}
N 0 -30 0 50 {lab=FL}
N 0 110 0 200 {lab=VSSA}
N 0 -320 20 -320 {lab=VDDA}
N 0 -220 20 -220 {lab=VDDA}
N 20 -400 20 -220 {lab=VDDA}
N 0 -60 20 -60 {lab=VSSA}
N 0 80 20 80 {lab=VSSA}
N 20 -60 20 200 {lab=VSSA}
N -40 -320 -140 -320 {lab=ML}
N -140 -320 -140 -140 {lab=ML}
N -140 -140 0 -140 {lab=ML}
N -200 -220 -40 -220 {lab=VBPC}
N -200 -60 -40 -60 {lab=VBNC}
N -200 80 -40 80 {lab=VBN}
N 600 -400 600 -350 {lab=VDDA}
N 600 -290 600 -250 {lab=PR}
N 600 -190 600 -90 {lab=OUT}
N 600 -30 600 50 {lab=FR}
N 600 110 600 200 {lab=VSSA}
N 600 -320 580 -320 {lab=VDDA}
N 600 -220 580 -220 {lab=VDDA}
N 580 -400 580 -220 {lab=VDDA}
N 600 -60 580 -60 {lab=VSSA}
N 600 80 580 80 {lab=VSSA}
N 580 -60 580 200 {lab=VSSA}
N 640 -320 680 -320 {lab=ML}
N 640 -220 680 -220 {lab=VBPC}
N 640 -60 680 -60 {lab=VBNC}
N 640 80 680 80 {lab=VBN}
N 600 -140 800 -140 {lab=OUT}
N 300 -400 300 -370 {lab=VDDA}
N 300 -340 320 -340 {lab=VDDA}
N 320 -340 320 -400 {lab=VDDA}
N 180 -340 260 -340 {lab=VBP}
N 300 -310 300 -270 {lab=TAIL}
N 200 -270 400 -270 {lab=TAIL}
N 200 -270 200 -250 {lab=TAIL}
N 200 -220 220 -220 {lab=TAIL}
N 220 -220 220 -270 {lab=TAIL}
N 400 -270 400 -250 {lab=TAIL}
N 400 -220 380 -220 {lab=TAIL}
N 380 -220 380 -270 {lab=TAIL}
N 100 -220 160 -220 {lab=INP}
N 440 -220 500 -220 {lab=INN}
N 200 -190 200 10 {lab=FL}
N 200 10 0 10 {lab=FL}
N 400 -190 400 10 {lab=FR}
N 400 10 600 10 {lab=FR}
N 300 -270 300 120 {lab=TAIL}
N 300 180 300 200 {lab=VSSA}
N 100 10 100 120 {lab=FL}
N 100 180 100 200 {lab=VSSA}
N 500 10 500 120 {lab=FR}
N 500 180 500 200 {lab=VSSA}
N 760 -140 760 120 {lab=OUT}
N 760 180 760 200 {lab=VSSA}
N 0 -270 -40 -270 {lab=PL}
N 600 -270 640 -270 {lab=PR}
N 0 -140 60 -140 {lab=ML}
N 60 -140 60 -120 {lab=ML}
C {iopin.sym} -200 -400 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 200 2 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=VBPC}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=VBNC}
C {ipin.sym} -200 80 0 0 {name=p5 lab=VBN}
C {ipin.sym} 180 -340 0 0 {name=p6 lab=VBP}
C {ipin.sym} 100 -220 0 0 {name=p7 lab=INP}
C {ipin.sym} 500 -220 2 0 {name=p8 lab=INN}
C {opin.sym} 800 -140 0 0 {name=p9 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -340 0 0 {name=MT[15:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -220 0 0 {name=MINP l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -220 0 1 {name=MINN l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -320 0 0 {name=MPL l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -220 0 0 {name=MQL l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=MCL[6:0] l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 80 0 0 {name=MSL[15:0] l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -320 0 1 {name=MPR l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -220 0 1 {name=MQR l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 1 {name=MCR[6:0] l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 80 0 1 {name=MSR[15:0] l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -320 0 1 {name=l1 sig_type=std_logic lab=ML}
C {lab_pin.sym} 680 -220 0 1 {name=l2 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 680 -60 0 1 {name=l3 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 680 80 0 1 {name=l4 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 300 -280 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 150 10 0 0 {name=l6 sig_type=std_logic lab=FL}
C {lab_wire.sym} 450 10 0 0 {name=l7 sig_type=std_logic lab=FR}
C {lab_wire.sym} -50 -140 0 0 {name=l8 sig_type=std_logic lab=ML}
C {lab_wire.sym} -20 -270 0 0 {name=l9 sig_type=std_logic lab=PL}
C {lab_wire.sym} 630 -270 0 0 {name=l10 sig_type=std_logic lab=PR}
C {lab_pin.sym} 60 -60 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -100 -270 0 0 {name=l12 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 700 -270 0 1 {name=l13 sig_type=std_logic lab=VSSA}
