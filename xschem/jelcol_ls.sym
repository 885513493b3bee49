v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 7 -80 -60 -60 -60 {}
L 7 60 -60 80 -60 {}
L 7 60 -20 80 -20 {}
L 7 -80 -20 -60 -20 {}
L 7 60 20 80 20 {}
L 7 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=OUT dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTB dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDDL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDDA dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSSA dir=inout}
T {IN} -55 -67 0 0 0.2 0.2 {}
T {OUT} 55 -67 0 1 0.2 0.2 {}
T {OUTB} 55 -27 0 1 0.2 0.2 {}
T {VDDL} -55 -27 0 0 0.2 0.2 {}
T {VDDA} 55 13 0 1 0.2 0.2 {}
T {VSSA} 55 53 0 1 0.2 0.2 {}
T {@symname} -50 110 0 0 0.2 0.2 {}
T {@name} -50 -120 0 0 0.2 0.2 {}
