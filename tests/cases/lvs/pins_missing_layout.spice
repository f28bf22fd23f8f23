* dial-peak LVS test case: layout side (project-written, extracted style)
.subckt dp inp inn outp outn vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
X1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
X2 tail vb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2
.ends
