v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Active-inductor load: nfet_01v8_lvt source followers (gate g3/g4 through the triode-pfet resistor),} -40 -400 0 0 0.25 0.25 {}
T {body on source (isolated p-well in deep n-well).} -40 -370 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=g3}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=g4}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M3
W=70
L=0.15
nf=20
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
C {lab_pin.sym} 120 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l10 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 130 0 1 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 100 0 1 {name=l12 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M4
W=70
L=0.15
nf=20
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
C {lab_pin.sym} 520 70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l15 sig_type=std_logic lab=g4}
C {lab_pin.sym} 520 130 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 100 0 1 {name=l17 sig_type=std_logic lab=outp}
