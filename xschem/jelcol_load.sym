v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 7 60 -80 80 -80 {}
L 7 -80 -80 -60 -80 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 0 -60 0 {}
L 7 -80 40 -60 40 {}
L 7 -80 80 -60 80 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
B 5 77.5 -82.5 82.5 -77.5 {name=COL dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBN dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBNC dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VAE dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=AE dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=AEB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VDDA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSSA dir=inout}
T {COL} 55 -87 0 1 0.2 0.2 {}
T {VBN} -55 -87 0 0 0.2 0.2 {}
T {VBNC} -55 -47 0 0 0.2 0.2 {}
T {VAE} -55 -7 0 0 0.2 0.2 {}
T {AE} -55 33 0 0 0.2 0.2 {}
T {AEB} -55 73 0 0 0.2 0.2 {}
T {VDDA} 55 -47 0 1 0.2 0.2 {}
T {VSSA} 55 -7 0 1 0.2 0.2 {}
T {@symname} -50 130 0 0 0.2 0.2 {}
T {@name} -50 -140 0 0 0.2 0.2 {}
