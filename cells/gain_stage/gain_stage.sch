v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dial-peak gain stage: lvt pair, active-inductor load (lvt follower + triode pfet gate resistor), tail, pfet bleeders that carry part of the pair current past the load.} -40 -260 0 0 0.3 0.3 {}
T {Load and pair bodies tie to their sources (isolated p-well in deep n-well): see docs/hand-analysis.md} -40 -230 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -300 0 0 0 {name=p6 lab=vtb}
C {ipin.sym} -300 40 0 0 {name=p7 lab=vbp}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=84
L=0.15
nf=12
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
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M2
W=84
L=0.15
nf=12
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
C {lab_pin.sym} 320 270 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 300 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M3
W=28
L=0.15
nf=4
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
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=g3}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M4
W=28
L=0.15
nf=4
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
C {lab_pin.sym} 320 70 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=g4}
C {lab_pin.sym} 320 130 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 100 0 0 {name=l16 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5
W=20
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
C {lab_pin.sym} 20 -70 0 0 {name=l17 sig_type=std_logic lab=g3}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -130 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M6
W=20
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
C {lab_pin.sym} 320 -70 0 0 {name=l21 sig_type=std_logic lab=g4}
C {lab_pin.sym} 280 -100 0 0 {name=l22 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 500 0 0 {name=M7
W=448
L=0.5
nf=64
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
C {lab_pin.sym} 170 470 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 130 500 0 0 {name=l26 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 170 530 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 500 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=M8
W=24
L=0.5
nf=8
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
C {lab_pin.sym} -180 130 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} -220 100 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 70 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 100 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M9
W=24
L=0.5
nf=8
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
C {lab_pin.sym} 520 130 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 100 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l36 sig_type=std_logic lab=vdd}
