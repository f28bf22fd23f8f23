* Test input for extraction.shunts, in the form Magic's ext2spice writes an R-C netlist: net x's two device
* terminals joined by one 1 kohm resistor and, beside it, a path of two 100 ohm ones; net y one resistor alone.
.subckt t x y vss
X0 x.t0 y.t0 x.t1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 x.t0 x.t1 1000
R1 x.t0 x.n1 100
R2 x.n1 x.t1 100
R3 y.t0 y 20000
C0 x.t0 vss 1f
C1 y vss 1f
.ends
