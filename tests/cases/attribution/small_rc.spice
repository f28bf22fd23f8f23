* A small R-C netlist in the form Magic's ext2spice writes for the lane (written for tests/test_attribution.py):
* one gain stage (inp/inn -> a1p/a1n, tail x1_tail, follower gate x1_g4) driving an output pair (body s), one
* parasitic of every group (the groups each line must fall in: tests/test_attribution.py EXPECTED).
.subckt lane_flat inp inn outp outn vdd vss
X0 a1p.t0 inp.t0 x1_tail.t0 x1_tail.t1 sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X1 a1n.t0 inn.t0 x1_tail.t2 x1_tail.t3 sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X2 a1p.t1 x1_g4.t0 vdd.t0 a1p.t2 sky130_fd_pr__nfet_01v8_lvt ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X3 x1_tail.t4 vtb.t0 vss.t0 vss.t1 sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=0.25
X4 outn.t0 a1p.t3 s.t0 s.t1 sky130_fd_pr__nfet_01v8_lvt ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X5 outp.t0 a1n.t3 s.t2 s.t3 sky130_fd_pr__nfet_01v8_lvt ad=1.2375 pd=7.83 as=1.2375 ps=7.83 w=7.5 l=0.15
X6 vdd.t1 tsp.t0 vss.t2 sky130_fd_pr__res_high_po_0p35 l=1.5
R0 inp inp.t0 1345.41
R1 a1p.n1 a1p.t3 1426.2
R2 a1p a1p.t0 3.1
R3 a1p a1p.n1 0.9
R4 vdd vdd.t0 0.2
R5 x1_tail x1_tail.t0 1.5
R6 s s.t0 2.9
C0 a1p a1n 1.2f
C1 a1p.t0 x1_tail 2.5f
C2 a1n vss 0.5f
C3 a1p x1_g4 0.3f
C4 s a_100_200 3.1f
C5 s vss 2.2f
C6 vtb vss 1.7f
C7 vdd vss 4.4f
C8 outp s 1.1f
C9 x1_tail vdd 0.8f
.ends
