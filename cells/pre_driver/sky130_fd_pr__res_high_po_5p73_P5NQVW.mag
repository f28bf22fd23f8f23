magic
tech sky130A
magscale 1 2
timestamp 1797890150
<< checkpaint >>
rect -1999 -2632 1999 2632
<< pwell >>
rect -739 -1372 739 1372
<< psubdiff >>
rect -703 1302 -607 1336
rect 607 1302 703 1336
rect -703 1240 -669 1302
rect 669 1240 703 1302
rect -703 -1302 -669 -1240
rect 669 -1302 703 -1240
rect -703 -1336 -607 -1302
rect 607 -1336 703 -1302
<< psubdiffcont >>
rect -607 1302 607 1336
rect -703 -1240 -669 1240
rect 669 -1240 703 1240
rect -607 -1336 607 -1302
<< xpolycontact >>
rect -573 774 573 1206
rect -573 -1206 573 -774
<< ppolyres >>
rect -573 -774 573 774
<< locali >>
rect -703 1302 -607 1336
rect 607 1302 703 1336
rect -703 1240 -669 1302
rect 669 1240 703 1302
rect -703 -1336 -669 -1240
rect 669 -1336 703 -1240
<< viali >>
rect -557 791 557 1188
rect -557 -1188 557 -791
rect -669 -1336 -607 -1302
rect -607 -1336 607 -1302
rect 607 -1336 669 -1302
<< metal1 >>
rect -569 1188 569 1194
rect -569 791 -557 1188
rect 557 791 569 1188
rect -569 785 569 791
rect -569 -791 569 -785
rect -569 -1188 -557 -791
rect 557 -1188 569 -791
rect -569 -1194 569 -1188
rect -681 -1302 681 -1296
rect -681 -1336 -669 -1302
rect 669 -1336 681 -1302
rect -681 -1342 681 -1336
<< properties >>
string FIXED_BBOX -686 -1319 686 1319
string gencell sky130_fd_pr__res_high_po_5p73
string library sky130
string parameters w 5.73 l 7.9 m 1 nx 1 wmin 5.730 lmin 0.50 class resistor rho 319.8 val 334.870 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 5.730 n_guard 0 hv_guard 0 vias 1 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
