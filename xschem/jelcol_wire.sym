v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist jelcol_wire c=@c"
template="name=xw1 c=2f"
}
B 5 -2.5 -32.5 2.5 -27.5 {name=N dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=VSSA dir=inout}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
T {@name @c} 15 -10 0 0 0.2 0.2 {}
