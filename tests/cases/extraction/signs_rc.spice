* Test input for extraction.rebuild and extraction.account, in the form Magic's ext2spice writes an R-C netlist:
* net x's ground capacitance split by extresist with a negative share on one sub-node (as on the lane's modulation
* DAC node), its coupling to y lost (as Magic drops a renamed net's), y's coupling to z written with both signs
* where the lumped value is negative.
.subckt t x y z vss
X0 x.t0 y.t0 z vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 x.t0 x.n1 10
R1 x.n1 x 5
R2 y.t0 y 2
C0 x.t0 vss 4f
C1 x.n1 vss -1.5f
C2 x vss 2f
C3 y vss 1f
C4 y.t0 z 0.3f
C5 y z -0.9f
.ends
