v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: one external resistor from VDD to pin rref sets Iref (about 0.1 mA) in the master diode MD; vmb = rref} -40 -400 0 0 0.25 0.25 {}
T {feeds both DACs. MC copies Iref into the pfet mirror PD/PM, which feeds the low-VDS tail replica MX on MR:} -40 -370 0 0 0.25 0.25 {}
T {vtb holds every tail at its own VDS (about 0.2 V). No loop, so no stuck state at start-up.} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rref}
C {opin.sym} -400 -160 0 0 {name=p2 lab=vtb}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MD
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
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=rref}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=rref}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MC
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
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=rref}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=PD
W=32
L=0.5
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
C {lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=PM
W=32
L=0.5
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
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 70 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=MX
W=512
L=0.15
nf=32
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
C {lab_pin.sym} 1720 70 0 1 {name=l17 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1680 100 0 0 {name=l18 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1720 130 0 1 {name=l19 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1720 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MR
W=64
L=0.5
nf=8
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
C {lab_pin.sym} 2120 70 0 1 {name=l21 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2080 100 0 0 {name=l22 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2120 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MCAP
W=20
L=4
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
C {lab_pin.sym} 120 370 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 120 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l28 sig_type=std_logic lab=vss}
