magic
tech sky130A
magscale 1 2
timestamp 1797922476
<< checkpaint >>
rect -1999 -2842 1999 2842
<< pwell >>
rect -739 -1582 739 1582
<< psubdiff >>
rect -703 1512 -607 1546
rect 607 1512 703 1546
rect -703 1450 -669 1512
rect 669 1450 703 1512
rect -703 -1512 -669 -1450
rect 669 -1512 703 -1450
rect -703 -1546 -607 -1512
rect 607 -1546 703 -1512
<< psubdiffcont >>
rect -607 1512 607 1546
rect -703 -1450 -669 1450
rect 669 -1450 703 1450
rect -607 -1546 607 -1512
<< xpolycontact >>
rect -573 984 573 1416
rect -573 -1416 573 -984
<< ppolyres >>
rect -573 -984 573 984
<< locali >>
rect -703 1512 -607 1546
rect 607 1512 703 1546
rect -703 1450 -669 1512
rect 669 1450 703 1512
rect -703 -1546 -669 -1450
rect 669 -1546 703 -1450
<< viali >>
rect -557 1001 557 1398
rect -557 -1398 557 -1001
rect -669 -1546 -607 -1512
rect -607 -1546 607 -1512
rect 607 -1546 669 -1512
<< metal1 >>
rect -569 1398 569 1404
rect -569 1001 -557 1398
rect 557 1001 569 1398
rect -569 995 569 1001
rect -569 -1001 569 -995
rect -569 -1398 -557 -1001
rect 557 -1398 569 -1001
rect -569 -1404 569 -1398
rect -681 -1512 681 -1506
rect -681 -1546 -669 -1512
rect 669 -1546 681 -1512
rect -681 -1552 681 -1546
<< properties >>
string FIXED_BBOX -686 -1529 686 1529
string gencell sky130_fd_pr__res_high_po_5p73
string library sky130
string parameters w 5.73 l 10 m 1 nx 1 wmin 5.730 lmin 0.50 class resistor rho 319.8 val 334.870 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 5.730 n_guard 0 hv_guard 0 vias 1 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
