v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset (crossing-point) trim: sp and sn each hang from vdd on a res_high_po_0p35 (RP, RN, L 1.5); a 4-bit} -40 -400 0 0 0.25 0.25 {}
T {current DAC (units lvt 1/4 on vmb, bit k = 2^k units, switches MS0..MS3 on o0..o3) sinks code x Iu from sn
(os = 1, through MN) or from sp (os = 0, through MP; osb from the inverter IP/IN). No DC current leaves sp/sn
(they feed the triode pfets' sources), so V = VDD - code Iu R. CP, CN: nfet 16/4 decaps (about 0.5 pF) on sp, sn.
Units laid out interleaved 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 between dummies MDU1/MDU2 (drain, source on vss).} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vmb}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=o0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=o1}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=o2}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=o3}
C {ipin.sym} -400 0 0 0 {name=p6 lab=os}
C {opin.sym} -400 40 0 0 {name=p7 lab=sp}
C {opin.sym} -400 80 0 0 {name=p8 lab=sn}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=RP
L=1.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 130 0 0 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 70 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 100 0 0 {name=RN
L=1.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 500 130 0 0 {name=l4 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 70 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=CP
W=16
L=4
nf=4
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
C {lab_pin.sym} 920 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l8 sig_type=std_logic lab=sp}
C {lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=CN
W=16
L=4
nf=4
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
C {lab_pin.sym} 1320 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l12 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MC0
W=1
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
C {lab_pin.sym} 120 370 0 1 {name=l15 sig_type=std_logic lab=c0}
C {lab_pin.sym} 80 400 0 0 {name=l16 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 120 430 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MC1
W=1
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
C {lab_pin.sym} 520 370 0 1 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 480 400 0 0 {name=l20 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 430 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MC2
W=1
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
C {lab_pin.sym} 920 370 0 1 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 880 400 0 0 {name=l24 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 920 430 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MC3
W=1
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
C {lab_pin.sym} 1320 370 0 1 {name=l27 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1280 400 0 0 {name=l28 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 430 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MS0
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
C {lab_pin.sym} 120 670 0 1 {name=l31 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 700 0 0 {name=l32 sig_type=std_logic lab=o0}
C {lab_pin.sym} 120 730 0 1 {name=l33 sig_type=std_logic lab=c0}
C {lab_pin.sym} 120 700 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MS1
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
C {lab_pin.sym} 520 670 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 480 700 0 0 {name=l36 sig_type=std_logic lab=o1}
C {lab_pin.sym} 520 730 0 1 {name=l37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 700 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MS2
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
C {lab_pin.sym} 920 670 0 1 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 880 700 0 0 {name=l40 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 730 0 1 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 920 700 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MS3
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
C {lab_pin.sym} 1320 670 0 1 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 700 0 0 {name=l44 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1320 730 0 1 {name=l45 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1320 700 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MN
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
C {lab_pin.sym} 120 970 0 1 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 80 1000 0 0 {name=l48 sig_type=std_logic lab=os}
C {lab_pin.sym} 120 1030 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1000 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MP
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
C {lab_pin.sym} 520 970 0 1 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 1000 0 0 {name=l52 sig_type=std_logic lab=osb}
C {lab_pin.sym} 520 1030 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 1000 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=IP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l56 sig_type=std_logic lab=os}
C {lab_pin.sym} 920 1030 0 1 {name=l57 sig_type=std_logic lab=osb}
C {lab_pin.sym} 920 1000 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=IN
W=0.5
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
C {lab_pin.sym} 1320 970 0 1 {name=l59 sig_type=std_logic lab=osb}
C {lab_pin.sym} 1280 1000 0 0 {name=l60 sig_type=std_logic lab=os}
C {lab_pin.sym} 1320 1030 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1000 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1300 0 0 {name=MDU1
W=1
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
C {lab_pin.sym} 120 1270 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1300 0 0 {name=l64 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 120 1330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1300 0 0 {name=MDU2
W=1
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
C {lab_pin.sym} 520 1270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1300 0 0 {name=l68 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 1330 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1300 0 1 {name=l70 sig_type=std_logic lab=vss}
