v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dial-peak gain stage: input pair, active-inductor load (followers + triode-pfet resistor), keep-alive sinks,} -40 -400 0 0 0.25 0.25 {}
T {tail source. Each block is a leaf cell; the layout abuts them in the same order. sp / sn: the triode pfets' sources
(the follower gates' DC level): VDD in every stage but the first, where the offset trim (offset_dac) sets them.} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vtb}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p9 lab=sp}
C {iopin.sym} -400 160 0 0 {name=p10 lab=sn}
C {in_pair/in_pair.sym} 100 100 0 0 {name=xpair
}
C {lab_pin.sym} -50 80 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -50 100 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 250 80 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 250 100 0 1 {name=l4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 250 120 0 1 {name=l5 sig_type=std_logic lab=tail}
C {ai_load/ai_load.sym} 500 100 0 0 {name=xload
}
C {lab_pin.sym} 650 60 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 650 80 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 650 100 0 1 {name=l8 sig_type=std_logic lab=g3}
C {lab_pin.sym} 650 120 0 1 {name=l9 sig_type=std_logic lab=g4}
C {lab_pin.sym} 650 140 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {keepalive/keepalive.sym} 900 100 0 0 {name=xka
}
C {lab_pin.sym} 750 80 0 0 {name=l11 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1050 80 0 1 {name=l12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1050 100 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1050 120 0 1 {name=l14 sig_type=std_logic lab=vss}
C {triode_res/triode_res.sym} 1300 100 0 0 {name=xres
}
C {lab_pin.sym} 1450 60 0 1 {name=l15 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1450 80 0 1 {name=l16 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1150 60 0 0 {name=l17 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1450 100 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 120 0 1 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1450 140 0 1 {name=l23 sig_type=std_logic lab=sn}
C {tail_src/tail_src.sym} 1700 100 0 0 {name=xtail
}
C {lab_pin.sym} 1850 90 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1550 90 0 0 {name=l20 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1850 110 0 1 {name=l21 sig_type=std_logic lab=vss}
