v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 30 0 0 {name=p2 lab=VBN}
C {opin.sym} -200 60 0 0 {name=p3 lab=VBNC}
C {opin.sym} -200 90 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 120 0 0 {name=p5 lab=VBPC}
C {opin.sym} -200 150 0 0 {name=p6 lab=VAE}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VSSA}
T {reference} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {input diode, sink unit} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MR2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSSA}
T {5 uA} 310 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDDA}
T {tail unit diode, 5 uA} 590 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=VBPC}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=VSSA}
T {2.5 uA} 870 45 0 0 0.2 0.2 {}
T {VBPC} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=VBPC}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VDDA}
T {weak diode, mirror headroom} 30 405 0 0 0.2 0.2 {}
T {VBN} 0 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 720 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 20 750 0 1 {name=l23 lab=VBN}
C {lab_pin.sym} 20 720 0 1 {name=l24 lab=VDDA}
T {5 uA} 30 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 720 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 690 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 260 720 0 0 {name=l26 lab=VBNC}
C {lab_pin.sym} 300 750 0 1 {name=l27 lab=NB}
C {lab_pin.sym} 300 720 0 1 {name=l28 lab=VSSA}
T {load unit diode} 310 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 720 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 540 720 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 580 750 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 580 720 0 1 {name=l32 lab=VSSA}
T {sink unit} 590 765 0 0 0.2 0.2 {}
T {VBNC} 0 990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 1080 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 1110 0 1 {name=l35 lab=VBNC}
C {lab_pin.sym} 20 1080 0 1 {name=l36 lab=VDDA}
T {2.5 uA} 30 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1080 0 0 {name=MN3 l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1050 0 1 {name=l37 lab=VBNC}
C {lab_pin.sym} 260 1080 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 300 1110 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 300 1080 0 1 {name=l40 lab=VSSA}
T {weak diode, 0.2 V sink margin} 310 1125 0 0 0.2 0.2 {}
T {VAE} 0 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} -20 1440 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 20 1470 0 1 {name=l43 lab=VAE}
C {lab_pin.sym} 20 1440 0 1 {name=l44 lab=VDDA}
T {5 uA} 30 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1440 0 0 {name=MN4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1410 0 1 {name=l45 lab=VAE}
C {lab_pin.sym} 260 1440 0 0 {name=l46 lab=VAE}
C {lab_pin.sym} 300 1470 0 1 {name=l47 lab=LV}
C {lab_pin.sym} 300 1440 0 1 {name=l48 lab=VSSA}
T {follower replica, 10 uA density} 310 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1440 0 0 {name=MP6 l=1.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1410 0 1 {name=l49 lab=LV}
C {lab_pin.sym} 540 1440 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} 580 1470 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 580 1440 0 1 {name=l52 lab=LV}
T {1.3 V level near zero TC} 590 1485 0 0 0.2 0.2 {}
T {wire loads} 0 1710 0 0 0.3 0.3 {}
C {jelcol_wire.sym} 0 1800 0 0 {name=xw1 c=2f}
C {lab_pin.sym} 0 1770 0 1 {name=l53 lab=NB}
C {lab_pin.sym} 0 1830 0 1 {name=l54 lab=VSSA}
C {jelcol_wire.sym} 280 1800 0 0 {name=xw2 c=2f}
C {lab_pin.sym} 280 1770 0 1 {name=l55 lab=LV}
C {lab_pin.sym} 280 1830 0 1 {name=l56 lab=VSSA}
