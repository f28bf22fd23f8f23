v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=inp dir=in}
L 4 -150 -140 -130 -140 {}
T {inp} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=inn dir=in}
L 4 -150 -120 -130 -120 {}
T {inn} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=p0 dir=in}
L 4 -150 -100 -130 -100 {}
T {p0} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=p1 dir=in}
L 4 -150 -80 -130 -80 {}
T {p1} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=p2 dir=in}
L 4 -150 -60 -130 -60 {}
T {p2} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=p3 dir=in}
L 4 -150 -40 -130 -40 {}
T {p3} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=m0 dir=in}
L 4 -150 -20 -130 -20 {}
T {m0} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=m1 dir=in}
L 4 -150 0 -130 0 {}
T {m1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=m2 dir=in}
L 4 -150 20 -130 20 {}
T {m2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=m3 dir=in}
L 4 -150 40 -130 40 {}
T {m3} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=o0 dir=in}
L 4 -150 60 -130 60 {}
T {o0} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=o1 dir=in}
L 4 -150 80 -130 80 {}
T {o1} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=o2 dir=in}
L 4 -150 100 -130 100 {}
T {o2} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=o3 dir=in}
L 4 -150 120 -130 120 {}
T {o3} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=os dir=in}
L 4 -150 140 -130 140 {}
T {os} -125 136 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=outp dir=inout}
L 7 130 -140 150 -140 {}
T {outp} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=outn dir=inout}
L 7 130 -120 150 -120 {}
T {outn} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=rref dir=inout}
L 7 130 -100 150 -100 {}
T {rref} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
