v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -66 0 0 0.3 0.3 {}
T {@name} 135 -52 0 0 0.2 0.2 {}
P 4 5 130 -40 -130 -40 -130 40 130 40 130 -40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inp dir=in}
L 4 -150 -20 -130 -20 {}
T {inp} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inn dir=in}
L 4 -150 0 -130 0 {}
T {inn} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
L 7 130 -20 150 -20 {}
T {outp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=outn dir=out}
L 7 130 0 150 0 {}
T {outn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=tail dir=inout}
L 7 130 20 150 20 {}
T {tail} 125 16 0 1 0.2 0.2 {}
