magic
tech sky130A
magscale 1 2
timestamp 1797473756
<< checkpaint >>
rect -1461 -1992 1461 1992
<< pwell >>
rect -201 -732 201 732
<< psubdiff >>
rect -165 662 -69 696
rect 69 662 165 696
rect -165 600 -131 662
rect 131 600 165 662
rect -165 -662 -131 -600
rect 131 -662 165 -600
rect -165 -696 -69 -662
rect 69 -696 165 -662
<< psubdiffcont >>
rect -69 662 69 696
rect -165 -600 -131 600
rect 131 -600 165 600
rect -69 -696 69 -662
<< xpolycontact >>
rect -35 134 35 566
rect -35 -566 35 -134
<< ppolyres >>
rect -35 -134 35 134
<< locali >>
rect -165 662 -69 696
rect 69 662 165 696
rect -165 600 -131 662
rect 131 600 165 662
rect -165 -696 -131 -600
rect 131 -696 165 -600
<< viali >>
rect -19 151 19 548
rect -19 -548 19 -151
rect -131 -696 -69 -662
rect -69 -696 69 -662
rect 69 -696 131 -662
<< metal1 >>
rect -25 548 25 560
rect -25 151 -19 548
rect 19 151 25 548
rect -25 139 25 151
rect -25 -151 25 -139
rect -25 -548 -19 -151
rect 19 -548 25 -151
rect -25 -560 25 -548
rect -143 -662 143 -656
rect -143 -696 -131 -662
rect 131 -696 143 -662
rect -143 -702 143 -696
<< properties >>
string FIXED_BBOX -148 -679 148 679
string gencell sky130_fd_pr__res_high_po_0p35
string library sky130
string parameters w 0.35 l 1.5 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 319.8 val 456.857 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.350 vias 1 n_guard 0 hv_guard 0 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
