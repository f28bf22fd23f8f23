* Bench tail bias: an ideal reference current into a low-VDS replica of the tail device.
* Mr is the tail device (same unit, same W/L); Mx, wider and short, sits on top of it with the same gate, so
* VDS(Mr) = VGS(Mr) - VGS(Mx), about 0.1 V: Mr sees the VDS a tail really has at 1.5 V, and the mirrored
* current holds even where the tail runs near the edge of saturation (see docs/hand-analysis.md).
* The on-chip bias mirror (a leaf cell) replaces this; the ideal source stays in benches only.
.subckt bench_tail_bias vtb vdd vss iref=1m
Iref vdd vtb {iref}
XMx vtb vtb nr vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=896 nf=128
XMr nr vtb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=448 nf=64
.ends

* Bench bleeder bias: ideal reference current out of a diode-connected replica of the bleeder pfet.
.subckt bench_bleed_bias vbp vdd vss ibleed=0.5m
XMp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=16
Ib vbp vss {ibleed}
.ends
