v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Triode-pfet gate resistors of the active inductor: R = 1/gds set by Vctrl (pfet deep in triode, VDS ~ 0).
Each source on its own pin (M5: sn, M6: sp) so the first gain stage can trim the follower gates a few tens of mV
below VDD (per-lane offset trim); the bodies stay on vdd.} -40 -400 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=g3}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=g4}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=sp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=sn}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M5
W=30
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 130 0 1 {name=l7 sig_type=std_logic lab=g3}
C {lab_pin.sym} 80 100 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 120 70 0 1 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M6
W=30
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l12 sig_type=std_logic lab=g4}
C {lab_pin.sym} 480 100 0 0 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 70 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 100 0 1 {name=l15 sig_type=std_logic lab=vdd}
