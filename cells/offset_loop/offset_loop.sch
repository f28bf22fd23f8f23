v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset-cancellation loop. MA1/MA2 (behind RP/CP, RN/CN: the pre-driver outputs sp, sn see no gate load at the bit rate), mirror MP1/MP2 and tail MAT} -40 -470 0 0 0.25 0.25 {}
T {form an OTA whose output o integrates on MCO (d1 held by the mirror's gates; both to vdd, so a supply step moves them alike). MQ1/MQ2 steer up to the MQT current} -40 -440 0 0 0.25 0.25 {}
T {(about 0.12 mA) between the first stage's outputs cp, cn; MPS1/MPS2 (mirrored from MB via MPB) return its common mode, so the stage's bias is unchanged.} -40 -410 0 0 0.25 0.25 {}
T {The loop nulls the chain's static offset (mismatch) and, with data, the duty-cycle error at the pre-driver output. Kit devices only.} -40 -380 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=sn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=cp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=cn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vtb}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 100 0 0 {name=RP
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 100 0 0 {name=RN
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 500 70 0 0 {name=l4 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 130 0 0 {name=l5 sig_type=std_logic lab=fn}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MCP
W=4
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
C {lab_pin.sym} 920 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l8 sig_type=std_logic lab=fp}
C {lab_pin.sym} 920 130 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MCN
W=4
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
C {lab_pin.sym} 1320 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 100 0 0 {name=l12 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1320 130 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MA1
W=4
L=4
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
C {lab_pin.sym} 1720 70 0 1 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1680 100 0 0 {name=l16 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1720 130 0 1 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1720 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MA2
W=4
L=4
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
C {lab_pin.sym} 2120 70 0 1 {name=l19 sig_type=std_logic lab=o}
C {lab_pin.sym} 2080 100 0 0 {name=l20 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2120 130 0 1 {name=l21 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2120 100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=MAT
W=2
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
C {lab_pin.sym} 2520 70 0 1 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2480 100 0 0 {name=l24 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2520 130 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 100 0 0 {name=MP1
W=8
L=4
nf=1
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
C {lab_pin.sym} 2920 130 0 1 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2880 100 0 0 {name=l28 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2920 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 100 0 0 {name=MP2
W=8
L=4
nf=1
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
C {lab_pin.sym} 3320 130 0 1 {name=l31 sig_type=std_logic lab=o}
C {lab_pin.sym} 3280 100 0 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3320 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 100 0 0 {name=MCO
W=30
L=4
nf=3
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
C {lab_pin.sym} 4120 130 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 100 0 0 {name=l40 sig_type=std_logic lab=o}
C {lab_pin.sym} 4120 70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 100 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 100 0 0 {name=MQ1
W=4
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
C {lab_pin.sym} 4520 70 0 1 {name=l43 sig_type=std_logic lab=cp}
C {lab_pin.sym} 4480 100 0 0 {name=l44 sig_type=std_logic lab=o}
C {lab_pin.sym} 4520 130 0 1 {name=l45 sig_type=std_logic lab=tq}
C {lab_pin.sym} 4520 100 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 100 0 0 {name=MQ2
W=4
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
C {lab_pin.sym} 4920 70 0 1 {name=l47 sig_type=std_logic lab=cn}
C {lab_pin.sym} 4880 100 0 0 {name=l48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 4920 130 0 1 {name=l49 sig_type=std_logic lab=tq}
C {lab_pin.sym} 4920 100 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5300 100 0 0 {name=MQT
W=40
L=0.25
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
C {lab_pin.sym} 5320 70 0 1 {name=l51 sig_type=std_logic lab=tq}
C {lab_pin.sym} 5280 100 0 0 {name=l52 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 5320 130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5320 100 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 100 0 0 {name=MB
W=10
L=0.25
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
C {lab_pin.sym} 5720 70 0 1 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 5680 100 0 0 {name=l56 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 5720 130 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6100 100 0 0 {name=MPB
W=4
L=0.5
nf=1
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
C {lab_pin.sym} 6120 130 0 1 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6080 100 0 0 {name=l60 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6120 70 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 100 0 0 {name=MPS1
W=8
L=0.5
nf=1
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
C {lab_pin.sym} 6520 130 0 1 {name=l63 sig_type=std_logic lab=cp}
C {lab_pin.sym} 6480 100 0 0 {name=l64 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6520 70 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6520 100 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6900 100 0 0 {name=MPS2
W=8
L=0.5
nf=1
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
C {lab_pin.sym} 6920 130 0 1 {name=l67 sig_type=std_logic lab=cn}
C {lab_pin.sym} 6880 100 0 0 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 6920 70 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6920 100 0 1 {name=l70 sig_type=std_logic lab=vdd}
