* A made-up R-C netlist for tests/test_gate_r.py, written in the form Magic's ext2spice gives (not an extraction):
* the input pair's two devices of two fingers each; each finger's gate node (<net>.t<k>) is reached from the pin
* through 10 ohm and then a branch of @RP@ (inp) or @RN@ (inn) ohm, so each device's gate resistance is
* 10 + R/2. The drains and the tail carry a resistor each, which no gate resistance may count.
.subckt in_pair inp inn outp outn tail
X0 outn.t0 inp.t0 tail.t0 tail sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X1 outn.t1 inp.t1 tail.t1 tail sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X2 outp.t0 inn.t0 tail.t2 tail sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X3 outp.t1 inn.t1 tail.t3 tail sky130_fd_pr__nfet_01v8_lvt ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
R0 inp inp.n0 10
R1 inp.n0 inp.t0 @RP@
R2 inp.n0 inp.t1 @RP@
R3 inn inn.n0 10
R4 inn.n0 inn.t0 @RN@
R5 inn.n0 inn.t1 @RN@
R6 outn outn.t0 2.5
R7 outn outn.t1 2.5
R8 outp outp.t0 2.5
R9 outp outp.t1 2.5
R10 tail tail.t0 1.2
R11 tail tail.t1 1.2
R12 tail tail.t2 1.2
R13 tail tail.t3 1.2
C0 inp 0 20.5f
C1 inn 0 20.5f
C2 inp outn 2.2f
C3 inn outp 2.2f
.ends
