v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair: nfet_01v8_lvt, body tied to the tail node (isolated p-well in deep n-well) for headroom.
Laid out A B B A (each half 8 fingers) with one dummy (MD1, MD2: 2 fingers, every terminal on tail) at each end.} -40 -400 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1
W=112
L=0.15
nf=16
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
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M2
W=112
L=0.15
nf=16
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
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MD1
W=14
L=0.15
nf=2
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
C {lab_pin.sym} 920 70 0 1 {name=ld1a sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 100 0 0 {name=ld1b sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 130 0 1 {name=ld1c sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 100 0 1 {name=ld1d sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MD2
W=14
L=0.15
nf=2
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
C {lab_pin.sym} 1320 70 0 1 {name=ld2a sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 100 0 0 {name=ld2b sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 130 0 1 {name=ld2c sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 100 0 1 {name=ld2d sig_type=std_logic lab=tail}
