v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pre-driver: lvt pair with poly loads (res_high_po_5p73 L 10 um, about 633 ohm at tt by the kit model: its swing switches the output pair fully even when VDD sags 5 %). Its output common mode sits near VDD,} -40 -400 0 0 0.25 0.25 {}
T {so the output pair's source leaves the modulation DAC room; tail lvt 1200/0.25 (60 fingers of 20) on the stage bias (vtb), about 1.3 mA.} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vtb}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -40 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1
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
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M2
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
C {lab_pin.sym} 520 70 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 130 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 100 0 0 {name=R1
L=10
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {lab_pin.sym} 900 130 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 70 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 100 0 0 {name=R2
L=10
model=res_high_po_5p73
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1300 130 0 0 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 70 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M7
W=1200
L=0.25
nf=60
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
C {lab_pin.sym} 1720 70 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 100 0 0 {name=l16 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1720 130 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l18 sig_type=std_logic lab=vss}
