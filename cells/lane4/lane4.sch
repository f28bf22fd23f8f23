v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dial-peak lane4: the lane at 4 gain stages (build --stages 4, the requirement's example; the chosen lane is cells/lane, 2 stages), pre-driver, open-drain output stage, bias from one external resistor (rref, supply-independent),} -40 -400 0 0 0.25 0.25 {}
T {peaking DAC (p3..p0 -> vctrl), modulation DAC (m3..m0 -> Imod 2 to 8 mA) and the crossing-point (offset) trim
(os, o3..o0: sign and magnitude; it sets the first stage's follower gates, tsp / tsn, a few mV per code below VDD).} -40 -370 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=p0}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=p1}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=p2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=p3}
C {ipin.sym} -400 40 0 0 {name=p7 lab=m0}
C {ipin.sym} -400 80 0 0 {name=p8 lab=m1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=m2}
C {ipin.sym} -400 160 0 0 {name=p10 lab=m3}
C {ipin.sym} -400 200 0 0 {name=p16 lab=o0}
C {ipin.sym} -400 240 0 0 {name=p17 lab=o1}
C {ipin.sym} -400 280 0 0 {name=p18 lab=o2}
C {ipin.sym} -400 320 0 0 {name=p19 lab=o3}
C {ipin.sym} -400 360 0 0 {name=p20 lab=os}
C {iopin.sym} -400 400 0 0 {name=p11 lab=outp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=outn}
C {iopin.sym} -400 480 0 0 {name=p13 lab=rref}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {bias_mirror/bias_mirror.sym} 100 100 0 0 {name=xbias
}
C {lab_pin.sym} 250 60 0 1 {name=l1 sig_type=std_logic lab=rref}
C {lab_pin.sym} 250 80 0 1 {name=l65 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 250 100 0 1 {name=l2 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 250 120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {peak_dac/peak_dac.sym} 500 100 0 0 {name=xpk
}
C {lab_pin.sym} 350 60 0 0 {name=l5 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 350 80 0 0 {name=l6 sig_type=std_logic lab=p0}
C {lab_pin.sym} 350 100 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 350 120 0 0 {name=l8 sig_type=std_logic lab=p2}
C {lab_pin.sym} 350 140 0 0 {name=l9 sig_type=std_logic lab=p3}
C {lab_pin.sym} 650 60 0 1 {name=l10 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 650 80 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {gain_stage/gain_stage.sym} 900 100 0 0 {name=x1
}
C {lab_pin.sym} 750 50 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 750 70 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 750 90 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 750 110 0 0 {name=l16 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1050 50 0 1 {name=l17 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1050 70 0 1 {name=l18 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1050 90 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {gain_stage/gain_stage.sym} 1300 100 0 0 {name=x2
}
C {lab_pin.sym} 1150 50 0 0 {name=l21 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1150 70 0 0 {name=l22 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1150 90 0 0 {name=l23 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1150 110 0 0 {name=l24 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1450 50 0 1 {name=l25 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1450 70 0 1 {name=l26 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1450 90 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 110 0 1 {name=l28 sig_type=std_logic lab=vss}
C {gain_stage/gain_stage.sym} 1700 100 0 0 {name=x3
}
C {lab_pin.sym} 1550 50 0 0 {name=l29 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1550 70 0 0 {name=l30 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1550 90 0 0 {name=l31 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1550 110 0 0 {name=l32 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 1850 50 0 1 {name=l33 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 1850 70 0 1 {name=l34 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 1850 90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 110 0 1 {name=l36 sig_type=std_logic lab=vss}
C {gain_stage/gain_stage.sym} 2100 100 0 0 {name=x4
}
C {lab_pin.sym} 1950 50 0 0 {name=l37 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 1950 70 0 0 {name=l38 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 1950 90 0 0 {name=l39 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1950 110 0 0 {name=l40 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 2250 50 0 1 {name=l41 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 2250 70 0 1 {name=l42 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 2250 90 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 110 0 1 {name=l44 sig_type=std_logic lab=vss}
C {pre_driver/pre_driver.sym} 100 400 0 0 {name=xpre
}
C {lab_pin.sym} -50 370 0 0 {name=l45 sig_type=std_logic lab=a4p}
C {lab_pin.sym} -50 390 0 0 {name=l46 sig_type=std_logic lab=a4n}
C {lab_pin.sym} -50 410 0 0 {name=l47 sig_type=std_logic lab=vtb}
C {lab_pin.sym} 250 370 0 1 {name=l48 sig_type=std_logic lab=bp}
C {lab_pin.sym} 250 390 0 1 {name=l49 sig_type=std_logic lab=bn}
C {lab_pin.sym} 250 410 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {out_stage/out_stage.sym} 500 400 0 0 {name=xout
}
C {lab_pin.sym} 350 380 0 0 {name=l52 sig_type=std_logic lab=bp}
C {lab_pin.sym} 350 400 0 0 {name=l53 sig_type=std_logic lab=bn}
C {lab_pin.sym} 650 380 0 1 {name=l54 sig_type=std_logic lab=outp}
C {lab_pin.sym} 650 400 0 1 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 650 420 0 1 {name=l56 sig_type=std_logic lab=s}
C {mod_dac/mod_dac.sym} 900 400 0 0 {name=xmod
}
C {lab_pin.sym} 750 360 0 0 {name=l57 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 750 380 0 0 {name=l58 sig_type=std_logic lab=m0}
C {lab_pin.sym} 750 400 0 0 {name=l59 sig_type=std_logic lab=m1}
C {lab_pin.sym} 750 420 0 0 {name=l60 sig_type=std_logic lab=m2}
C {lab_pin.sym} 750 440 0 0 {name=l61 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1050 360 0 1 {name=l62 sig_type=std_logic lab=s}
C {lab_pin.sym} 1050 380 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 130 0 1 {name=l200 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 1050 150 0 1 {name=l201 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 1450 130 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 150 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 130 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 150 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 130 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 150 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {offset_dac/offset_dac.sym} 500 700 0 0 {name=xos
}
C {lab_pin.sym} 350 650 0 0 {name=l210 sig_type=std_logic lab=vmb}
C {lab_pin.sym} 350 670 0 0 {name=l211 sig_type=std_logic lab=o0}
C {lab_pin.sym} 350 690 0 0 {name=l212 sig_type=std_logic lab=o1}
C {lab_pin.sym} 350 710 0 0 {name=l213 sig_type=std_logic lab=o2}
C {lab_pin.sym} 350 730 0 0 {name=l214 sig_type=std_logic lab=o3}
C {lab_pin.sym} 350 750 0 0 {name=l215 sig_type=std_logic lab=os}
C {lab_pin.sym} 650 650 0 1 {name=l216 sig_type=std_logic lab=tsp}
C {lab_pin.sym} 650 670 0 1 {name=l217 sig_type=std_logic lab=tsn}
C {lab_pin.sym} 650 690 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 710 0 1 {name=l219 sig_type=std_logic lab=vss}
