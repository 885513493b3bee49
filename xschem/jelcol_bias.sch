v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jelcol_wire instances are estimated wire loads, removed once the block is extracted} -140 300 0 0 0.25 0.25 {}
T {input diode, a sink unit} -120 150 0 0 0.2 0.2 {}
T {weak diode, mirror headroom} 100 -330 0 0 0.2 0.2 {}
T {2.5 uA} 230 150 0 0 0.2 0.2 {}
T {tail unit diode, 5 uA} 430 -330 0 0 0.2 0.2 {}
T {5 uA} 430 150 0 0 0.2 0.2 {}
T {2.5 uA} 630 -330 0 0 0.2 0.2 {}
T {weak diode, 0.2 V sink margin} 560 180 0 0 0.2 0.2 {}
T {5 uA} 830 -330 0 0 0.2 0.2 {}
T {load cascode unit as diode} 830 -115 0 0 0.2 0.2 {}
T {sink unit} 840 150 0 0 0.2 0.2 {}
T {5 uA} 1030 -330 0 0 0.2 0.2 {}
T {follower replica, 10 uA density} 1050 -30 0 0 0.2 0.2 {}
T {1.3 V level near zero TC} 1050 140 0 0 0.2 0.2 {}
T {2.5 uA} 1230 -330 0 0 0.2 0.2 {}
T {weak diode, load cascode gate} 1230 150 0 0 0.2 0.2 {}
T {3.25u: 0.09 V sink margin under the 16u cascode,} 1230 165 0 0 0.2 0.2 {}
T {keeps it in saturation at the lowest level hot} 1230 180 0 0 0.2 0.2 {}
N -140 -360 1100 -360 {lab=VDDA}
N -140 220 1100 220 {lab=VSSA}
N -140 30 360 30 {lab=IBIAS}
N 0 70 0 30 {lab=IBIAS}
N -40 100 -40 30 {lab=IBIAS}
N 0 130 0 220 {lab=VSSA}
N 0 100 20 100 {lab=VSSA}
N 20 100 20 220 {lab=VSSA}
N 200 -360 200 -290 {lab=VDDA}
N 200 -230 200 70 {lab=VBPC}
N 200 130 200 220 {lab=VSSA}
N 160 -260 160 -200 {lab=VBPC}
N 160 -200 200 -200 {lab=VBPC}
N 200 -120 260 -120 {lab=VBPC}
N 160 100 160 30 {lab=IBIAS}
N 200 -260 220 -260 {lab=VDDA}
N 220 -260 220 -360 {lab=VDDA}
N 200 100 220 100 {lab=VSSA}
N 220 100 220 220 {lab=VSSA}
N 400 -360 400 -290 {lab=VDDA}
N 400 -230 400 70 {lab=VBP}
N 400 130 400 220 {lab=VSSA}
N 360 -260 360 -170 {lab=VBP}
N 360 -170 400 -170 {lab=VBP}
N 400 -170 960 -170 {lab=VBP}
N 400 -120 460 -120 {lab=VBP}
N 360 100 360 30 {lab=IBIAS}
N 400 -260 420 -260 {lab=VDDA}
N 420 -260 420 -360 {lab=VDDA}
N 400 100 420 100 {lab=VSSA}
N 420 100 420 220 {lab=VSSA}
N 600 -360 600 -290 {lab=VDDA}
N 600 -230 600 70 {lab=VBNC}
N 600 130 600 220 {lab=VSSA}
N 560 -260 560 -170 {lab=VBP}
N 560 100 560 40 {lab=VBNC}
N 560 40 600 40 {lab=VBNC}
N 600 0 560 0 {lab=VBNC}
N 600 -60 760 -60 {lab=VBNC}
N 600 -260 620 -260 {lab=VDDA}
N 620 -260 620 -360 {lab=VDDA}
N 600 100 620 100 {lab=VSSA}
N 620 100 620 220 {lab=VSSA}
N 800 -360 800 -290 {lab=VDDA}
N 800 -230 800 -90 {lab=VBN}
N 800 -30 800 70 {lab=NB}
N 800 130 800 220 {lab=VSSA}
N 760 -260 760 -170 {lab=VBP}
N 760 100 680 100 {lab=VBN}
N 680 100 680 -120 {lab=VBN}
N 680 -120 800 -120 {lab=VBN}
N 800 -140 860 -140 {lab=VBN}
N 800 -260 820 -260 {lab=VDDA}
N 820 -260 820 -360 {lab=VDDA}
N 800 -60 820 -60 {lab=VSSA}
N 800 100 820 100 {lab=VSSA}
N 820 -60 820 220 {lab=VSSA}
N 800 10 780 10 {lab=NB}
N 1000 -360 1000 -290 {lab=VDDA}
N 1000 -230 1000 -90 {lab=VAE}
N 1000 -30 1000 70 {lab=LV}
N 1000 130 1000 220 {lab=VSSA}
N 960 -260 960 -170 {lab=VBP}
N 960 -60 960 -120 {lab=VAE}
N 960 -120 1000 -120 {lab=VAE}
N 1000 -150 1100 -150 {lab=VAE}
N 1000 -260 1020 -260 {lab=VDDA}
N 1020 -260 1020 -360 {lab=VDDA}
N 1000 -60 1040 -60 {lab=VSSA}
N 1040 -60 1040 220 {lab=VSSA}
N 1000 100 1020 100 {lab=LV}
N 1020 100 1020 50 {lab=LV}
N 1020 50 1000 50 {lab=LV}
N 960 100 960 160 {lab=VSSA}
N 960 160 1000 160 {lab=VSSA}
N 1000 20 960 20 {lab=LV}
N 1100 -360 1220 -360 {lab=VDDA}
N 1100 220 1220 220 {lab=VSSA}
N 1200 -360 1200 -290 {lab=VDDA}
N 1200 -260 1220 -260 {lab=VDDA}
N 1220 -260 1220 -360 {lab=VDDA}
N 960 -170 1160 -170 {lab=VBP}
N 1160 -260 1160 -170 {lab=VBP}
N 1200 -230 1200 70 {lab=VBNCL}
N 1160 100 1160 40 {lab=VBNCL}
N 1160 40 1200 40 {lab=VBNCL}
N 1200 -60 1300 -60 {lab=VBNCL}
N 1200 130 1200 220 {lab=VSSA}
N 1200 100 1220 100 {lab=VSSA}
N 1220 100 1220 220 {lab=VSSA}
C {iopin.sym} -140 -360 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -140 220 2 0 {name=p2 lab=VSSA}
C {ipin.sym} -140 30 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 260 -120 0 0 {name=p4 lab=VBPC}
C {opin.sym} 460 -120 0 0 {name=p5 lab=VBP}
C {opin.sym} 560 0 2 0 {name=p6 lab=VBNC}
C {opin.sym} 860 -140 0 0 {name=p7 lab=VBN}
C {opin.sym} 1100 -150 0 0 {name=p8 lab=VAE}
C {opin.sym} 1300 -60 0 0 {name=p9 lab=VBNCL}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 100 0 0 {name=MR1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -260 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 100 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -260 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 100 0 0 {name=MR2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -260 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 100 0 0 {name=MN3 l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -260 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -60 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -260 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -60 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 100 0 0 {name=MP6 l=1.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -260 0 0 {name=MP7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 100 0 0 {name=MN5 l=3.25u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {jelcol_wire.sym} 750 10 1 0 {name=xw1 c=2f}
C {lab_pin.sym} 720 10 1 0 {name=l1 sig_type=std_logic lab=VSSA}
C {jelcol_wire.sym} 930 20 1 0 {name=xw2 c=2f}
C {lab_pin.sym} 900 20 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_wire.sym} 800 40 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_wire.sym} 1000 0 0 1 {name=l4 sig_type=std_logic lab=LV}
