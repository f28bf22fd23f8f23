v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Keep-alive sinks: a small nfet per output, gate on the tail bias (about 2 % of the tail each).} -40 -400 0 0 0.25 0.25 {}
T {They keep the off-side follower conducting when the pair switches fully, so that node cannot drift up.} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vtb}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=outp}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M8
W=5
L=0.5
nf=1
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
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M9
W=5
L=0.5
nf=1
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
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
