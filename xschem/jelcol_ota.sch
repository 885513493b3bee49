v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/leaf_schematics.py, edit the device list there} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INN}
C {ipin.sym} -200 30 0 0 {name=p2 lab=INP}
C {opin.sym} -200 60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 90 0 0 {name=p4 lab=VBP}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VBPC}
C {ipin.sym} -200 150 0 0 {name=p6 lab=VBN}
C {ipin.sym} -200 180 0 0 {name=p7 lab=VBNC}
C {iopin.sym} -200 210 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -200 240 0 0 {name=p9 lab=VSSA}
T {tail} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {13 bias units, 65 uA} 30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 0 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MT3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 580 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MT4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 860 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 0 0 0 {name=MT5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1100 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1140 30 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 1140 0 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MT6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1420 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MT7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1700 30 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1700 0 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 0 0 0 {name=MT8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1940 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1980 30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1980 0 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MT9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 200 0 0 {name=MT10 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 260 200 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 300 230 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 300 200 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MT11 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 540 200 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 580 230 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 580 200 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MT12 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 820 200 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 860 230 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 860 200 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 200 0 0 {name=MT13 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 1100 200 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1140 230 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1140 200 0 1 {name=l52 lab=VDDA}
T {input pair} 0 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MINN l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} -20 560 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 20 590 0 1 {name=l55 lab=FR}
C {lab_pin.sym} 20 560 0 1 {name=l56 lab=TAIL}
T {gm 380 uS at ss 105 C, about 85 fF on X} 30 605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 560 0 0 {name=MINP l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 530 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 260 560 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 300 590 0 1 {name=l59 lab=FL}
C {lab_pin.sym} 300 560 0 1 {name=l60 lab=TAIL}
T {body on source for headroom} 310 605 0 0 0.2 0.2 {}
T {sinks} 0 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=MSL1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l61 lab=FL}
C {lab_pin.sym} -20 920 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 20 950 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 20 920 0 1 {name=l64 lab=VSSA}
T {load sink unit, 13 x 5 uA} 30 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 920 0 0 {name=MSL2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 890 0 1 {name=l65 lab=FL}
C {lab_pin.sym} 260 920 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 300 950 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 300 920 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 920 0 0 {name=MSL3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 890 0 1 {name=l69 lab=FL}
C {lab_pin.sym} 540 920 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 580 950 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 580 920 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 920 0 0 {name=MSL4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l73 lab=FL}
C {lab_pin.sym} 820 920 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 860 950 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 860 920 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 920 0 0 {name=MSL5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 890 0 1 {name=l77 lab=FL}
C {lab_pin.sym} 1100 920 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 1140 950 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1140 920 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 920 0 0 {name=MSL6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l81 lab=FL}
C {lab_pin.sym} 1380 920 0 0 {name=l82 lab=VBN}
C {lab_pin.sym} 1420 950 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1420 920 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 920 0 0 {name=MSL7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 890 0 1 {name=l85 lab=FL}
C {lab_pin.sym} 1660 920 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 1700 950 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1700 920 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 920 0 0 {name=MSL8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 890 0 1 {name=l89 lab=FL}
C {lab_pin.sym} 1940 920 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1980 950 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 1980 920 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MSL9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l93 lab=FL}
C {lab_pin.sym} -20 1120 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 20 1150 0 1 {name=l95 lab=VSSA}
C {lab_pin.sym} 20 1120 0 1 {name=l96 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1120 0 0 {name=MSL10 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1090 0 1 {name=l97 lab=FL}
C {lab_pin.sym} 260 1120 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 300 1150 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 300 1120 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1120 0 0 {name=MSL11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1090 0 1 {name=l101 lab=FL}
C {lab_pin.sym} 540 1120 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 580 1150 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 580 1120 0 1 {name=l104 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1120 0 0 {name=MSL12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 1 {name=l105 lab=FL}
C {lab_pin.sym} 820 1120 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 860 1150 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 860 1120 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1120 0 0 {name=MSL13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1090 0 1 {name=l109 lab=FL}
C {lab_pin.sym} 1100 1120 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1140 1150 0 1 {name=l111 lab=VSSA}
C {lab_pin.sym} 1140 1120 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1120 0 0 {name=MSR1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l113 lab=FR}
C {lab_pin.sym} 1380 1120 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1420 1150 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 1420 1120 0 1 {name=l116 lab=VSSA}
T {load sink unit, 13 x 5 uA} 1430 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1120 0 0 {name=MSR2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l117 lab=FR}
C {lab_pin.sym} 1660 1120 0 0 {name=l118 lab=VBN}
C {lab_pin.sym} 1700 1150 0 1 {name=l119 lab=VSSA}
C {lab_pin.sym} 1700 1120 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1120 0 0 {name=MSR3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1090 0 1 {name=l121 lab=FR}
C {lab_pin.sym} 1940 1120 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 1980 1150 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 1980 1120 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MSR4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l125 lab=FR}
C {lab_pin.sym} -20 1320 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 20 1350 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 20 1320 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1320 0 0 {name=MSR5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1290 0 1 {name=l129 lab=FR}
C {lab_pin.sym} 260 1320 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 300 1350 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 300 1320 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1320 0 0 {name=MSR6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1290 0 1 {name=l133 lab=FR}
C {lab_pin.sym} 540 1320 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 580 1350 0 1 {name=l135 lab=VSSA}
C {lab_pin.sym} 580 1320 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=MSR7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l137 lab=FR}
C {lab_pin.sym} 820 1320 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 860 1350 0 1 {name=l139 lab=VSSA}
C {lab_pin.sym} 860 1320 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1320 0 0 {name=MSR8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1290 0 1 {name=l141 lab=FR}
C {lab_pin.sym} 1100 1320 0 0 {name=l142 lab=VBN}
C {lab_pin.sym} 1140 1350 0 1 {name=l143 lab=VSSA}
C {lab_pin.sym} 1140 1320 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1320 0 0 {name=MSR9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1290 0 1 {name=l145 lab=FR}
C {lab_pin.sym} 1380 1320 0 0 {name=l146 lab=VBN}
C {lab_pin.sym} 1420 1350 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 1420 1320 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1320 0 0 {name=MSR10 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l149 lab=FR}
C {lab_pin.sym} 1660 1320 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 1700 1350 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 1700 1320 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1320 0 0 {name=MSR11 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1290 0 1 {name=l153 lab=FR}
C {lab_pin.sym} 1940 1320 0 0 {name=l154 lab=VBN}
C {lab_pin.sym} 1980 1350 0 1 {name=l155 lab=VSSA}
C {lab_pin.sym} 1980 1320 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MSR12 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 1 {name=l157 lab=FR}
C {lab_pin.sym} -20 1520 0 0 {name=l158 lab=VBN}
C {lab_pin.sym} 20 1550 0 1 {name=l159 lab=VSSA}
C {lab_pin.sym} 20 1520 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1520 0 0 {name=MSR13 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1490 0 1 {name=l161 lab=FR}
C {lab_pin.sym} 260 1520 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 300 1550 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 300 1520 0 1 {name=l164 lab=VSSA}
T {NMOS cascodes} 0 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1880 0 0 {name=MCL1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l165 lab=ML}
C {lab_pin.sym} -20 1880 0 0 {name=l166 lab=VBNC}
C {lab_pin.sym} 20 1910 0 1 {name=l167 lab=FL}
C {lab_pin.sym} 20 1880 0 1 {name=l168 lab=VSSA}
T {load cascode unit, 7 in parallel} 30 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1880 0 0 {name=MCL2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1850 0 1 {name=l169 lab=ML}
C {lab_pin.sym} 260 1880 0 0 {name=l170 lab=VBNC}
C {lab_pin.sym} 300 1910 0 1 {name=l171 lab=FL}
C {lab_pin.sym} 300 1880 0 1 {name=l172 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1880 0 0 {name=MCL3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1850 0 1 {name=l173 lab=ML}
C {lab_pin.sym} 540 1880 0 0 {name=l174 lab=VBNC}
C {lab_pin.sym} 580 1910 0 1 {name=l175 lab=FL}
C {lab_pin.sym} 580 1880 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1880 0 0 {name=MCL4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=l177 lab=ML}
C {lab_pin.sym} 820 1880 0 0 {name=l178 lab=VBNC}
C {lab_pin.sym} 860 1910 0 1 {name=l179 lab=FL}
C {lab_pin.sym} 860 1880 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1880 0 0 {name=MCL5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1850 0 1 {name=l181 lab=ML}
C {lab_pin.sym} 1100 1880 0 0 {name=l182 lab=VBNC}
C {lab_pin.sym} 1140 1910 0 1 {name=l183 lab=FL}
C {lab_pin.sym} 1140 1880 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1880 0 0 {name=MCL6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1850 0 1 {name=l185 lab=ML}
C {lab_pin.sym} 1380 1880 0 0 {name=l186 lab=VBNC}
C {lab_pin.sym} 1420 1910 0 1 {name=l187 lab=FL}
C {lab_pin.sym} 1420 1880 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1880 0 0 {name=MCL7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 1 {name=l189 lab=ML}
C {lab_pin.sym} 1660 1880 0 0 {name=l190 lab=VBNC}
C {lab_pin.sym} 1700 1910 0 1 {name=l191 lab=FL}
C {lab_pin.sym} 1700 1880 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1880 0 0 {name=MCR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1850 0 1 {name=l193 lab=OUT}
C {lab_pin.sym} 1940 1880 0 0 {name=l194 lab=VBNC}
C {lab_pin.sym} 1980 1910 0 1 {name=l195 lab=FR}
C {lab_pin.sym} 1980 1880 0 1 {name=l196 lab=VSSA}
T {load cascode unit, 7 in parallel} 1990 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MCR2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l197 lab=OUT}
C {lab_pin.sym} -20 2080 0 0 {name=l198 lab=VBNC}
C {lab_pin.sym} 20 2110 0 1 {name=l199 lab=FR}
C {lab_pin.sym} 20 2080 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2080 0 0 {name=MCR3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2050 0 1 {name=l201 lab=OUT}
C {lab_pin.sym} 260 2080 0 0 {name=l202 lab=VBNC}
C {lab_pin.sym} 300 2110 0 1 {name=l203 lab=FR}
C {lab_pin.sym} 300 2080 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2080 0 0 {name=MCR4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2050 0 1 {name=l205 lab=OUT}
C {lab_pin.sym} 540 2080 0 0 {name=l206 lab=VBNC}
C {lab_pin.sym} 580 2110 0 1 {name=l207 lab=FR}
C {lab_pin.sym} 580 2080 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2080 0 0 {name=MCR5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l209 lab=OUT}
C {lab_pin.sym} 820 2080 0 0 {name=l210 lab=VBNC}
C {lab_pin.sym} 860 2110 0 1 {name=l211 lab=FR}
C {lab_pin.sym} 860 2080 0 1 {name=l212 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2080 0 0 {name=MCR6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2050 0 1 {name=l213 lab=OUT}
C {lab_pin.sym} 1100 2080 0 0 {name=l214 lab=VBNC}
C {lab_pin.sym} 1140 2110 0 1 {name=l215 lab=FR}
C {lab_pin.sym} 1140 2080 0 1 {name=l216 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2080 0 0 {name=MCR7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l217 lab=OUT}
C {lab_pin.sym} 1380 2080 0 0 {name=l218 lab=VBNC}
C {lab_pin.sym} 1420 2110 0 1 {name=l219 lab=FR}
C {lab_pin.sym} 1420 2080 0 1 {name=l220 lab=VSSA}
T {PMOS mirror} 0 2350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2440 0 0 {name=MPL l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} -20 2440 0 0 {name=l222 lab=ML}
C {lab_pin.sym} 20 2470 0 1 {name=l223 lab=PL}
C {lab_pin.sym} 20 2440 0 1 {name=l224 lab=VDDA}
T {mirror, 32.5 uA, gate at the left cascode drain} 30 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2440 0 0 {name=MPR l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2410 0 1 {name=l225 lab=VDDA}
C {lab_pin.sym} 260 2440 0 0 {name=l226 lab=ML}
C {lab_pin.sym} 300 2470 0 1 {name=l227 lab=PR}
C {lab_pin.sym} 300 2440 0 1 {name=l228 lab=VDDA}
T {l=1u for mirror matching} 310 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2440 0 0 {name=MQL l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2410 0 1 {name=l229 lab=PL}
C {lab_pin.sym} 540 2440 0 0 {name=l230 lab=VBPC}
C {lab_pin.sym} 580 2470 0 1 {name=l231 lab=ML}
C {lab_pin.sym} 580 2440 0 1 {name=l232 lab=VDDA}
T {low-voltage cascode} 590 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2440 0 0 {name=MQR l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2410 0 1 {name=l233 lab=PR}
C {lab_pin.sym} 820 2440 0 0 {name=l234 lab=VBPC}
C {lab_pin.sym} 860 2470 0 1 {name=l235 lab=OUT}
C {lab_pin.sym} 860 2440 0 1 {name=l236 lab=VDDA}
T {output up to VDDA - 0.6 V} 870 2485 0 0 0.2 0.2 {}
