magic
tech sky130A
magscale 1 2
timestamp 1797431745
<< checkpaint >>
rect -1999 -2452 1999 2452
<< pwell >>
rect -739 -1192 739 1192
<< psubdiff >>
rect -703 1122 -607 1156
rect 607 1122 703 1156
rect -703 1060 -669 1122
rect 669 1060 703 1122
rect -703 -1122 -669 -1060
rect 669 -1122 703 -1060
rect -703 -1156 -607 -1122
rect 607 -1156 703 -1122
<< psubdiffcont >>
rect -607 1122 607 1156
rect -703 -1060 -669 1060
rect 669 -1060 703 1060
rect -607 -1156 607 -1122
<< xpolycontact >>
rect -573 594 573 1026
rect -573 -1026 573 -594
<< ppolyres >>
rect -573 -594 573 594
<< locali >>
rect -703 1122 -607 1156
rect 607 1122 703 1156
rect -703 1060 -669 1122
rect 669 1060 703 1122
rect -703 -1156 -669 -1060
rect 669 -1156 703 -1060
<< viali >>
rect -557 611 557 1008
rect -557 -1008 557 -611
rect -669 -1156 -607 -1122
rect -607 -1156 607 -1122
rect 607 -1156 669 -1122
<< metal1 >>
rect -569 1008 569 1014
rect -569 611 -557 1008
rect 557 611 569 1008
rect -569 605 569 611
rect -569 -611 569 -605
rect -569 -1008 -557 -611
rect 557 -1008 569 -611
rect -569 -1014 569 -1008
rect -681 -1122 681 -1116
rect -681 -1156 -669 -1122
rect 669 -1156 681 -1122
rect -681 -1162 681 -1156
<< properties >>
string FIXED_BBOX -686 -1139 686 1139
string gencell sky130_fd_pr__res_high_po_5p73
string library sky130
string parameters w 5.73 l 6.1 m 1 nx 1 wmin 5.730 lmin 0.50 class resistor rho 319.8 val 334.870 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 5.730 n_guard 0 hv_guard 0 vias 1 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
