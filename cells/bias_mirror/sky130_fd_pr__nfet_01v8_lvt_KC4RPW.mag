magic
tech sky130A
magscale 1 2
timestamp 1797428442
<< checkpaint >>
rect -1535 -2970 1535 2970
<< pwell >>
rect -275 -1710 275 1710
<< nmoslvt >>
rect -79 -1500 -29 1500
rect 29 -1500 79 1500
<< ndiff >>
rect -137 1488 -79 1500
rect -137 -1488 -125 1488
rect -91 -1488 -79 1488
rect -137 -1500 -79 -1488
rect -29 1488 29 1500
rect -29 -1488 -17 1488
rect 17 -1488 29 1488
rect -29 -1500 29 -1488
rect 79 1488 137 1500
rect 79 -1488 91 1488
rect 125 -1488 137 1488
rect 79 -1500 137 -1488
<< ndiffc >>
rect -125 -1488 -91 1488
rect -17 -1488 17 1488
rect 91 -1488 125 1488
<< psubdiff >>
rect -239 1640 -143 1674
rect 143 1640 239 1674
rect -239 1578 -205 1640
rect 205 1578 239 1640
rect -239 -1640 -205 -1578
rect 205 -1640 239 -1578
rect -239 -1674 -143 -1640
rect 143 -1674 239 -1640
<< psubdiffcont >>
rect -143 1640 143 1674
rect -239 -1578 -205 1578
rect 205 -1578 239 1578
rect -143 -1674 143 -1640
<< poly >>
rect 21 1572 87 1588
rect 21 1538 37 1572
rect 71 1538 87 1572
rect -79 1500 -29 1526
rect 21 1522 87 1538
rect 29 1500 79 1522
rect -79 -1522 -29 -1500
rect -87 -1538 -21 -1522
rect 29 -1526 79 -1500
rect -87 -1572 -71 -1538
rect -37 -1572 -21 -1538
rect -87 -1588 -21 -1572
<< polycont >>
rect 37 1538 71 1572
rect -71 -1572 -37 -1538
<< locali >>
rect -239 1640 -143 1674
rect 143 1640 239 1674
rect -239 1578 -205 1640
rect 205 1578 239 1640
rect 21 1538 37 1572
rect 71 1538 87 1572
rect -125 1488 -91 1504
rect -125 -1504 -91 -1488
rect -17 1488 17 1504
rect -17 -1504 17 -1488
rect 91 1488 125 1504
rect 91 -1504 125 -1488
rect -87 -1572 -71 -1538
rect -37 -1572 -21 -1538
rect -239 -1674 -205 -1578
rect 205 -1674 239 -1578
<< viali >>
rect 37 1538 71 1572
rect -125 -1488 -91 1488
rect -17 -1488 17 1488
rect 91 -1488 125 1488
rect -71 -1572 -37 -1538
rect -205 -1674 -143 -1640
rect -143 -1674 143 -1640
rect 143 -1674 205 -1640
<< metal1 >>
rect 25 1572 83 1578
rect 25 1538 37 1572
rect 71 1538 83 1572
rect 25 1532 83 1538
rect -131 1488 -85 1500
rect -131 -1488 -125 1488
rect -91 -1488 -85 1488
rect -131 -1500 -85 -1488
rect -23 1488 23 1500
rect -23 -1488 -17 1488
rect 17 -1488 23 1488
rect -23 -1500 23 -1488
rect 85 1488 131 1500
rect 85 -1488 91 1488
rect 125 -1488 131 1488
rect 85 -1500 131 -1488
rect -83 -1538 -25 -1532
rect -83 -1572 -71 -1538
rect -37 -1572 -25 -1538
rect -83 -1578 -25 -1572
rect -217 -1640 217 -1634
rect -217 -1674 -205 -1640
rect 205 -1674 217 -1640
rect -217 -1680 217 -1674
<< properties >>
string FIXED_BBOX -222 -1657 222 1657
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 15.0 l 0.25 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
