v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail current source: nfet_01v8_lvt 1540/0.25 (110 fingers of 14), biased by vtb from the bias mirror at the density of the replica MR (90/0.25 on Iref: about 1 uA/um, 1.6 mA a stage): VDSAT low enough that the tail keeps 50 mV above it at ss/85 C.} -40 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=tail}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vtb}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M7
W=1540
L=0.25
nf=110
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l7 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 120 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l9 sig_type=std_logic lab=vss}
