* dial-peak LVS test case: schematic side (project-written)
.subckt dp inp inn outp outn vb vss
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 m=1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 m=1
XM3 tail vb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 m=1
.ends
