v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peaking DAC: Vctrl = VDD - R (Ibase + code Iu), R = res_xhigh_po_0p35 (about 13 kohm). Code 0 gives the} -40 -400 0 0 0.25 0.25 {}
T {highest Vctrl (most peaking), each step lowers it by 25-28 mV. Base lvt 24/4, units lvt 1.1/4 on vmb (issue 50: the span moved
down and widened for the 2-stage chain, 0.74-0.27 V over the corners); pfet decap on vctrl.
The 15 units are laid out interleaved (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) between dummy units MDU1/MDU2 (drain, source on vss).} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vmb}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=p0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=p2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=p3}
C {opin.sym} -400 0 0 0 {name=p6 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 100 0 0 {name=R1
L=2.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 130 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 100 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MB
W=24
L=4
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
C {lab_pin.sym} 520 70 0 1 {name=l4 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 480 100 0 0 {name=l5 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 130 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MS0
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 1 {name=l8 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 880 100 0 0 {name=l9 sig_type=std_logic lab=p0}
C {lab_pin.sym} 920 130 0 1 {name=l10 sig_type=std_logic lab=c0}
C {lab_pin.sym} 920 100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MC0
W=1.1
L=4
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
C {lab_pin.sym} 1320 70 0 1 {name=l12 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1280 100 0 0 {name=l13 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 130 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MS1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 70 0 1 {name=l16 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1680 100 0 0 {name=l17 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 130 0 1 {name=l18 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1720 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MC1
W=1.1
L=4
nf=1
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
C {lab_pin.sym} 2120 70 0 1 {name=l20 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2080 100 0 0 {name=l21 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 2120 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MS2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 370 0 1 {name=l24 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 400 0 0 {name=l25 sig_type=std_logic lab=p2}
C {lab_pin.sym} 120 430 0 1 {name=l26 sig_type=std_logic lab=c2}
C {lab_pin.sym} 120 400 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MC2
W=1.1
L=4
nf=1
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
C {lab_pin.sym} 520 370 0 1 {name=l28 sig_type=std_logic lab=c2}
C {lab_pin.sym} 480 400 0 0 {name=l29 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MS3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l32 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 880 400 0 0 {name=l33 sig_type=std_logic lab=p3}
C {lab_pin.sym} 920 430 0 1 {name=l34 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 400 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MC3
W=1.1
L=4
nf=1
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
C {lab_pin.sym} 1320 370 0 1 {name=l36 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 400 0 0 {name=l37 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MCAP
W=8
L=4
nf=2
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
C {lab_pin.sym} 1720 430 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 400 0 0 {name=l41 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1720 370 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 400 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1000 0 0 {name=MDU1
W=1.1
L=4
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
C {lab_pin.sym} 120 970 0 1 {name=ldu1a sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1000 0 0 {name=ldu1b sig_type=std_logic lab=vmb}
C {lab_pin.sym} 120 1030 0 1 {name=ldu1c sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=ldu1d sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=MDU2
W=1.1
L=4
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
C {lab_pin.sym} 520 970 0 1 {name=ldu2a sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=ldu2b sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 1030 0 1 {name=ldu2c sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1000 0 1 {name=ldu2d sig_type=std_logic lab=vss}
