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
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PD dir=in}
L 4 -80 0 -60 0 {}
T {PD} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=COL dir=inout}
L 4 80 0 60 0 {}
T {COL} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RSTB dir=in}
L 4 -80 20 -60 20 {}
T {RSTB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SEL dir=in}
L 4 -80 40 -60 40 {}
T {SEL} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VRST dir=in}
L 4 -80 60 -60 60 {}
T {VRST} -55 54 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDDA dir=inout}
L 4 80 20 60 20 {}
T {VDDA} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSSA dir=inout}
L 4 80 40 60 40 {}
T {VSSA} 55 34 0 1 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
