v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulation current DAC: Imod = (4.25 + code) x unit, about 0.43 mA a unit (code 0 under 2 mA, code 15 about 8 mA).} -40 -400 0 0 0.25 0.25 {}
T {Unit: lvt 44/0.5 nf 4 on vmb (the master diode's gate) under an lvt 21.6/0.15 nf 2 switch (half the sink's width: less
capacitance on s, the output pair's source); the base is four units (MSb/MCb) and a quarter unit (MCq 11/0.5 under MSq
5.4/0.15, one finger each), their switches held on.
Sinks laid out D b 3 2 3 1 3 2 3 b 0 b 3 2 3 1 3 2 3 b q D (D: dummies MDS1/MDS2, drain and source on vss).} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vmb}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=m0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=m1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=m2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=m3}
C {iopin.sym} -400 0 0 0 {name=p6 lab=s}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MSb
W=21.6
L=0.15
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=cb}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MCb
W=44
L=0.5
nf=4
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=cb}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MS0
W=21.6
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
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=m0}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=c0}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MC0
W=44
L=0.5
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
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=MS1
W=21.6
L=0.15
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MC1
W=44
L=0.5
nf=4
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 2120 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MS2
W=21.6
L=0.15
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=m2}
C {lab_pin.sym} 120 430 0 1 {name=l27 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MC2
W=44
L=0.5
nf=4
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=c2}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MS3
W=21.6
L=0.15
nf=2
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 880 400 0 0 {name=l34 sig_type=std_logic lab=m3}
C {lab_pin.sym} 920 430 0 1 {name=l35 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MC3
W=44
L=0.5
nf=4
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l37 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 400 0 0 {name=l38 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=MSq
W=5.4
L=0.15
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
C {lab_pin.sym} 1720 370 0 1 {name=lsqa sig_type=std_logic lab=s}
C {lab_pin.sym} 1680 400 0 0 {name=lsqb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 430 0 1 {name=lsqc sig_type=std_logic lab=cq}
C {lab_pin.sym} 1720 400 0 1 {name=lsqd sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MCq
W=11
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
C {lab_pin.sym} 2120 370 0 1 {name=lcqa sig_type=std_logic lab=cq}
C {lab_pin.sym} 2080 400 0 0 {name=lcqb sig_type=std_logic lab=vmb}
C {lab_pin.sym} 2120 430 0 1 {name=lcqc sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=lcqd sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1400 0 0 {name=MDS1
W=44
L=0.5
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
C {lab_pin.sym} 120 1370 0 1 {name=lds1a sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1400 0 0 {name=lds1b sig_type=std_logic lab=vmb}
C {lab_pin.sym} 120 1430 0 1 {name=lds1c sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1400 0 1 {name=lds1d sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MDS2
W=44
L=0.5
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
C {lab_pin.sym} 520 1370 0 1 {name=lds2a sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1400 0 0 {name=lds2b sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 1430 0 1 {name=lds2c sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=lds2d sig_type=std_logic lab=vss}
