magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -1461 -4842 1461 4842
<< pwell >>
rect -201 -3582 201 3582
<< psubdiff >>
rect -165 3512 -69 3546
rect 69 3512 165 3546
rect -165 3450 -131 3512
rect 131 3450 165 3512
rect -165 -3512 -131 -3450
rect 131 -3512 165 -3450
rect -165 -3546 -69 -3512
rect 69 -3546 165 -3512
<< psubdiffcont >>
rect -69 3512 69 3546
rect -165 -3450 -131 3450
rect 131 -3450 165 3450
rect -69 -3546 69 -3512
<< xpolycontact >>
rect -35 2984 35 3416
rect -35 -3416 35 -2984
<< xpolyres >>
rect -35 -2984 35 2984
<< locali >>
rect -165 3512 -69 3546
rect 69 3512 165 3546
rect -165 3450 -131 3512
rect 131 3450 165 3512
rect -165 -3546 -131 -3450
rect 131 -3546 165 -3450
<< viali >>
rect -19 3001 19 3398
rect -19 -3398 19 -3001
rect -131 -3546 -69 -3512
rect -69 -3546 69 -3512
rect 69 -3546 131 -3512
<< metal1 >>
rect -25 3398 25 3410
rect -25 3001 -19 3398
rect 19 3001 25 3398
rect -25 2989 25 3001
rect -25 -3001 25 -2989
rect -25 -3398 -19 -3001
rect 19 -3398 25 -3001
rect -25 -3410 25 -3398
rect -143 -3512 143 -3506
rect -143 -3546 -131 -3512
rect 131 -3546 143 -3512
rect -143 -3552 143 -3546
<< properties >>
string FIXED_BBOX -148 -3529 148 3529
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.35 l 30 m 1 nx 1 wmin 0.350 lmin 0.50 class resistor rho 2000 val 2875.143 dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 100 viagt 0 viagl 0 viagr 0
<< end >>
