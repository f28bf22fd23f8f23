v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -136 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=inp dir=in}
L 4 -150 -90 -130 -90 {}
T {inp} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=inn dir=in}
L 4 -150 -70 -130 -70 {}
T {inn} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=p0 dir=in}
L 4 -150 -50 -130 -50 {}
T {p0} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=p1 dir=in}
L 4 -150 -30 -130 -30 {}
T {p1} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=p2 dir=in}
L 4 -150 -10 -130 -10 {}
T {p2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=p3 dir=in}
L 4 -150 10 -130 10 {}
T {p3} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=m0 dir=in}
L 4 -150 30 -130 30 {}
T {m0} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=m1 dir=in}
L 4 -150 50 -130 50 {}
T {m1} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=m2 dir=in}
L 4 -150 70 -130 70 {}
T {m2} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=m3 dir=in}
L 4 -150 90 -130 90 {}
T {m3} -125 86 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=outp dir=inout}
L 7 130 -90 150 -90 {}
T {outp} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=outn dir=inout}
L 7 130 -70 150 -70 {}
T {outn} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=rref dir=inout}
L 7 130 -50 150 -50 {}
T {rref} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vdd dir=inout}
L 7 130 -30 150 -30 {}
T {vdd} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=vss dir=inout}
L 7 130 -10 150 -10 {}
T {vss} 125 -14 0 1 0.2 0.2 {}
