magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1751 -2970 1751 2970
<< pwell >>
rect -491 -1710 491 1710
<< nmoslvt >>
rect -295 -1500 -245 1500
rect -187 -1500 -137 1500
rect -79 -1500 -29 1500
rect 29 -1500 79 1500
rect 137 -1500 187 1500
rect 245 -1500 295 1500
<< ndiff >>
rect -353 1488 -295 1500
rect -353 -1488 -341 1488
rect -307 -1488 -295 1488
rect -353 -1500 -295 -1488
rect -245 1488 -187 1500
rect -245 -1488 -233 1488
rect -199 -1488 -187 1488
rect -245 -1500 -187 -1488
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
rect 187 1488 245 1500
rect 187 -1488 199 1488
rect 233 -1488 245 1488
rect 187 -1500 245 -1488
rect 295 1488 353 1500
rect 295 -1488 307 1488
rect 341 -1488 353 1488
rect 295 -1500 353 -1488
<< ndiffc >>
rect -341 -1488 -307 1488
rect -233 -1488 -199 1488
rect -125 -1488 -91 1488
rect -17 -1488 17 1488
rect 91 -1488 125 1488
rect 199 -1488 233 1488
rect 307 -1488 341 1488
<< psubdiff >>
rect -455 1640 -359 1674
rect 359 1640 455 1674
rect -455 1578 -421 1640
rect 421 1578 455 1640
rect -455 -1640 -421 -1578
rect 421 -1640 455 -1578
rect -455 -1674 -359 -1640
rect 359 -1674 455 -1640
<< psubdiffcont >>
rect -359 1640 359 1674
rect -455 -1578 -421 1578
rect 421 -1578 455 1578
rect -359 -1674 359 -1640
<< poly >>
rect -195 1572 -129 1588
rect -195 1538 -179 1572
rect -145 1538 -129 1572
rect -295 1500 -245 1526
rect -195 1522 -129 1538
rect 21 1572 87 1588
rect 21 1538 37 1572
rect 71 1538 87 1572
rect -187 1500 -137 1522
rect -79 1500 -29 1526
rect 21 1522 87 1538
rect 237 1572 303 1588
rect 237 1538 253 1572
rect 287 1538 303 1572
rect 29 1500 79 1522
rect 137 1500 187 1526
rect 237 1522 303 1538
rect 245 1500 295 1522
rect -295 -1522 -245 -1500
rect -303 -1538 -237 -1522
rect -187 -1526 -137 -1500
rect -79 -1522 -29 -1500
rect -303 -1572 -287 -1538
rect -253 -1572 -237 -1538
rect -303 -1588 -237 -1572
rect -87 -1538 -21 -1522
rect 29 -1526 79 -1500
rect 137 -1522 187 -1500
rect -87 -1572 -71 -1538
rect -37 -1572 -21 -1538
rect -87 -1588 -21 -1572
rect 129 -1538 195 -1522
rect 245 -1526 295 -1500
rect 129 -1572 145 -1538
rect 179 -1572 195 -1538
rect 129 -1588 195 -1572
<< polycont >>
rect -179 1538 -145 1572
rect 37 1538 71 1572
rect 253 1538 287 1572
rect -287 -1572 -253 -1538
rect -71 -1572 -37 -1538
rect 145 -1572 179 -1538
<< locali >>
rect -455 1640 -359 1674
rect 359 1640 455 1674
rect -455 1578 -421 1640
rect 421 1578 455 1640
rect -195 1538 -179 1572
rect -145 1538 -129 1572
rect 21 1538 37 1572
rect 71 1538 87 1572
rect 237 1538 253 1572
rect 287 1538 303 1572
rect -341 1488 -307 1504
rect -341 -1504 -307 -1488
rect -233 1488 -199 1504
rect -233 -1504 -199 -1488
rect -125 1488 -91 1504
rect -125 -1504 -91 -1488
rect -17 1488 17 1504
rect -17 -1504 17 -1488
rect 91 1488 125 1504
rect 91 -1504 125 -1488
rect 199 1488 233 1504
rect 199 -1504 233 -1488
rect 307 1488 341 1504
rect 307 -1504 341 -1488
rect -303 -1572 -287 -1538
rect -253 -1572 -237 -1538
rect -87 -1572 -71 -1538
rect -37 -1572 -21 -1538
rect 129 -1572 145 -1538
rect 179 -1572 195 -1538
rect -455 -1674 -421 -1578
rect 421 -1674 455 -1578
<< viali >>
rect -179 1538 -145 1572
rect 37 1538 71 1572
rect 253 1538 287 1572
rect -341 -1488 -307 1488
rect -233 -1488 -199 1488
rect -125 -1488 -91 1488
rect -17 -1488 17 1488
rect 91 -1488 125 1488
rect 199 -1488 233 1488
rect 307 -1488 341 1488
rect -287 -1572 -253 -1538
rect -71 -1572 -37 -1538
rect 145 -1572 179 -1538
rect -421 -1674 -359 -1640
rect -359 -1674 359 -1640
rect 359 -1674 421 -1640
<< metal1 >>
rect -191 1572 -133 1578
rect -191 1538 -179 1572
rect -145 1538 -133 1572
rect -191 1532 -133 1538
rect 25 1572 83 1578
rect 25 1538 37 1572
rect 71 1538 83 1572
rect 25 1532 83 1538
rect 241 1572 299 1578
rect 241 1538 253 1572
rect 287 1538 299 1572
rect 241 1532 299 1538
rect -347 1488 -301 1500
rect -347 -1488 -341 1488
rect -307 -1488 -301 1488
rect -347 -1500 -301 -1488
rect -239 1488 -193 1500
rect -239 -1488 -233 1488
rect -199 -1488 -193 1488
rect -239 -1500 -193 -1488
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
rect 193 1488 239 1500
rect 193 -1488 199 1488
rect 233 -1488 239 1488
rect 193 -1500 239 -1488
rect 301 1488 347 1500
rect 301 -1488 307 1488
rect 341 -1488 347 1488
rect 301 -1500 347 -1488
rect -299 -1538 -241 -1532
rect -299 -1572 -287 -1538
rect -253 -1572 -241 -1538
rect -299 -1578 -241 -1572
rect -83 -1538 -25 -1532
rect -83 -1572 -71 -1538
rect -37 -1572 -25 -1538
rect -83 -1578 -25 -1572
rect 133 -1538 191 -1532
rect 133 -1572 145 -1538
rect 179 -1572 191 -1538
rect 133 -1578 191 -1572
rect -433 -1640 433 -1634
rect -433 -1674 -421 -1640
rect 421 -1674 433 -1640
rect -433 -1680 433 -1674
<< properties >>
string FIXED_BBOX -438 -1657 438 1657
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 15.0 l 0.25 m 1 nf 6 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
