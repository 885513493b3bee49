v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
L 4 -80 0 -60 0 {}
T {IBIAS} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out}
L 4 80 0 60 0 {}
T {VBN} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VBNC dir=out}
L 4 80 20 60 20 {}
T {VBNC} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VBNCL dir=out}
L 4 80 40 60 40 {}
T {VBNCL} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VBP dir=out}
L 4 80 60 60 60 {}
T {VBP} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VBPC dir=out}
L 4 80 80 60 80 {}
T {VBPC} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=VAE dir=out}
L 4 80 100 60 100 {}
T {VAE} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=VDDA dir=inout}
L 4 80 120 60 120 {}
T {VDDA} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=VSSA dir=inout}
L 4 80 140 60 140 {}
T {VSSA} 55 134 0 1 0.15 0.15 {}
T {@symname} -40 165 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
