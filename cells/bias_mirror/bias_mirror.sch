v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: a supply-independent reference. Rext (pin rref, 1 %, to VDD) carries Iref = Vsg(MS1)/Rext: MS1 senses its} -40 -460 0 0 0.25 0.25 {}
T {own Vsg across Rext, MN returns Iref (copied from the master diode MD) into MS1, and the follower MF holds rref at} -40 -430 0 0 0.25 0.25 {}
T {VDD - Vsg(MS1); Iref moved under 1 % for a -5 % VDD step (op, tt and ss85). vmb (MD) drives both DACs.} -40 -400 0 0 0.25 0.25 {}
T {Start-up: MK/MKL sense vmb; with no current k rises and MST pulls node a down, which turns MF on.} -40 -370 0 0 0.25 0.25 {}
T {Tail bias: MC/PD/PM copy Iref; PC (gate on a, which follows VDD) cascodes PM so its VDS stays at Vsg(MS1).} -40 -340 0 0 0.25 0.25 {}
T {The replica MFR (an off-side follower at keep-alive current, MFS) / MX (an on-side input device) / MR (a tail} -40 -310 0 0 0.25 0.25 {}
T {slice) sets vtb so the tail slice carries Iref at the tail's own VDS, which follows VDD.} -40 -280 0 0 0.25 0.25 {}
T {MCAP (lvt 192/4, about 5 pF) holds vtb against the tail drains (they follow VDD) coupling through Cgd in a VDD step.} -40 -250 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rref}
C {opin.sym} -400 -160 0 0 {name=p2 lab=vmb}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vtb}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MS1
W=20
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=rref}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=MF
W=40
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=rref}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=rref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MD
W=10
L=0.5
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
C {lab_pin.sym} 920 70 0 1 {name=l9 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 920 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MN
W=10
L=0.5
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
C {lab_pin.sym} 1320 70 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 1320 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=MCA
W=10
L=4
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
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MK
W=1
L=1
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
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=k}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 2120 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MKL
W=0.42
L=8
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
C {lab_pin.sym} 120 370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 430 0 1 {name=l27 sig_type=std_logic lab=k}
C {lab_pin.sym} 120 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MST
W=1
L=0.5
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
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=k}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MC
W=10
L=0.5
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
C {lab_pin.sym} 920 370 0 1 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 400 0 0 {name=l34 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 920 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=PD
W=20
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 430 0 1 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 400 0 0 {name=PM
W=20
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 400 0 0 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 430 0 1 {name=l43 sig_type=std_logic lab=c}
C {lab_pin.sym} 1720 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 400 0 0 {name=PC
W=40
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 370 0 1 {name=l45 sig_type=std_logic lab=c}
C {lab_pin.sym} 2080 400 0 0 {name=l46 sig_type=std_logic lab=a}
C {lab_pin.sym} 2120 430 0 1 {name=l47 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2120 400 0 1 {name=l48 sig_type=std_logic lab=c}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 700 0 0 {name=MFR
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
C {lab_pin.sym} 120 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 730 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 700 0 1 {name=l52 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MFS
W=2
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
C {lab_pin.sym} 520 670 0 1 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 480 700 0 0 {name=l54 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 520 730 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=MX
W=8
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
C {lab_pin.sym} 920 670 0 1 {name=l57 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 880 700 0 0 {name=l58 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 730 0 1 {name=l59 sig_type=std_logic lab=nr}
C {lab_pin.sym} 920 700 0 1 {name=l60 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 700 0 0 {name=MR
W=90
L=0.25
nf=6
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
C {lab_pin.sym} 1320 670 0 1 {name=l61 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1280 700 0 0 {name=l62 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1320 730 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 700 0 0 {name=MCAP
W=192
L=4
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
C {lab_pin.sym} 1720 670 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 700 0 0 {name=l66 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1720 730 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l68 sig_type=std_logic lab=vss}
