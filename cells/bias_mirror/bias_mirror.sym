v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -86 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -42.5 152.5 -37.5 {name=rref dir=inout}
L 7 130 -40 150 -40 {}
T {rref} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vmb dir=out}
L 7 130 -20 150 -20 {}
T {vmb} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vtb dir=out}
L 7 130 0 150 0 {}
T {vtb} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout}
L 7 130 20 150 20 {}
T {vdd} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
L 7 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
