* Test input: the lumped extraction of signs_rc.spice's circuit (every net one node; Magic's ext2spice form).
.subckt t x y z vss
X0 x y z vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 x vss 3f
C1 x y 0.5f
C2 y vss 1f
C3 y z -0.2f
.ends
