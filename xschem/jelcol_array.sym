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
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
L 4 80 0 60 0 {}
T {B} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=X dir=inout}
L 4 80 20 60 20 {}
T {X} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT dir=inout}
L 4 80 40 60 40 {}
T {OUT} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VAMP dir=in}
L 4 -80 0 -60 0 {}
T {VAMP} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AZ dir=in}
L 4 -80 20 -60 20 {}
T {AZ} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=AZF dir=in}
L 4 -80 60 -60 60 {}
T {AZF} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=AZFB dir=in}
L 4 -80 80 -60 80 {}
T {AZFB} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=AMPF dir=in}
L 4 -80 100 -60 100 {}
T {AMPF} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=AMPFB dir=in}
L 4 -80 120 -60 120 {}
T {AMPFB} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=G4 dir=in}
L 4 -80 140 -60 140 {}
T {G4} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=G4B dir=in}
L 4 -80 160 -60 160 {}
T {G4B} -55 154 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VDDA dir=inout}
L 4 80 60 60 60 {}
T {VDDA} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=VSSA dir=inout}
L 4 80 80 60 80 {}
T {VSSA} 55 74 0 1 0.15 0.15 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
