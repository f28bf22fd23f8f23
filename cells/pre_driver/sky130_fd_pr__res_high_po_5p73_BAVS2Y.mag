magic
tech sky130A
magscale 1 2
timestamp 1797409431
<< checkpaint >>
rect -1999 -2312 1999 2312
<< pwell >>
rect -739 -1052 739 1052
<< psubdiff >>
rect -703 982 -607 1016
rect 607 982 703 1016
rect -703 920 -669 982
rect 669 920 703 982
rect -703 -982 -669 -920
rect 669 -982 703 -920
rect -703 -1016 -607 -982
rect 607 -1016 703 -982
<< psubdiffcont >>
rect -607 982 607 1016
rect -703 -920 -669 920
rect 669 -920 703 920
rect -607 -1016 607 -982
<< xpolycontact >>
rect -573 454 573 886
rect -573 -886 573 -454
<< ppolyres >>
rect -573 -454 573 454
<< locali >>
rect -703 982 -607 1016
rect 607 982 703 1016
rect -703 920 -669 982
rect 669 920 703 982
rect -703 -1016 -669 -920
rect 669 -1016 703 -920
<< viali >>
rect -557 471 557 868
rect -557 -868 557 -471
rect -669 -1016 -607 -982
rect -607 -1016 607 -982
rect 607 -1016 669 -982
<< metal1 >>
rect -569 868 569 874
rect -569 471 -557 868
rect 557 471 569 868
rect -569 465 569 471
rect -569 -471 569 -465
rect -569 -868 -557 -471
rect 557 -868 569 -471
rect -569 -874 569 -868
rect -681 -982 681 -976
rect -681 -1016 -669 -982
rect 669 -1016 681 -982
rect -681 -1022 681 -1016
<< properties >>
string FIXED_BBOX -686 -999 686 999
string gencell sky130_fd_pr__res_high_po_5p73
string library sky130
string parameters w 5.73 l 4.7 m 1 nx 1 wmin 5.730 lmin 0.50 class resistor rho 319.8 val 334.870 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 5.730 n_guard 0 hv_guard 0 vias 1 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
