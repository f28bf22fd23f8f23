magic
tech sky130A
magscale 1 2
timestamp 1797410703
<< checkpaint >>
rect -1743 -2970 1743 2970
<< pwell >>
rect -483 -1710 483 1710
<< nmoslvt >>
rect -287 -1500 -187 1500
rect -129 -1500 -29 1500
rect 29 -1500 129 1500
rect 187 -1500 287 1500
<< ndiff >>
rect -345 1488 -287 1500
rect -345 -1488 -333 1488
rect -299 -1488 -287 1488
rect -345 -1500 -287 -1488
rect -187 1488 -129 1500
rect -187 -1488 -175 1488
rect -141 -1488 -129 1488
rect -187 -1500 -129 -1488
rect -29 1488 29 1500
rect -29 -1488 -17 1488
rect 17 -1488 29 1488
rect -29 -1500 29 -1488
rect 129 1488 187 1500
rect 129 -1488 141 1488
rect 175 -1488 187 1488
rect 129 -1500 187 -1488
rect 287 1488 345 1500
rect 287 -1488 299 1488
rect 333 -1488 345 1488
rect 287 -1500 345 -1488
<< ndiffc >>
rect -333 -1488 -299 1488
rect -175 -1488 -141 1488
rect -17 -1488 17 1488
rect 141 -1488 175 1488
rect 299 -1488 333 1488
<< psubdiff >>
rect -447 1640 -351 1674
rect 351 1640 447 1674
rect -447 1578 -413 1640
rect 413 1578 447 1640
rect -447 -1640 -413 -1578
rect 413 -1640 447 -1578
rect -447 -1674 -351 -1640
rect 351 -1674 447 -1640
<< psubdiffcont >>
rect -351 1640 351 1674
rect -447 -1578 -413 1578
rect 413 -1578 447 1578
rect -351 -1674 351 -1640
<< poly >>
rect -287 1572 -187 1588
rect -287 1538 -271 1572
rect -203 1538 -187 1572
rect -287 1500 -187 1538
rect -129 1572 -29 1588
rect -129 1538 -113 1572
rect -45 1538 -29 1572
rect -129 1500 -29 1538
rect 29 1572 129 1588
rect 29 1538 45 1572
rect 113 1538 129 1572
rect 29 1500 129 1538
rect 187 1572 287 1588
rect 187 1538 203 1572
rect 271 1538 287 1572
rect 187 1500 287 1538
rect -287 -1538 -187 -1500
rect -287 -1572 -271 -1538
rect -203 -1572 -187 -1538
rect -287 -1588 -187 -1572
rect -129 -1538 -29 -1500
rect -129 -1572 -113 -1538
rect -45 -1572 -29 -1538
rect -129 -1588 -29 -1572
rect 29 -1538 129 -1500
rect 29 -1572 45 -1538
rect 113 -1572 129 -1538
rect 29 -1588 129 -1572
rect 187 -1538 287 -1500
rect 187 -1572 203 -1538
rect 271 -1572 287 -1538
rect 187 -1588 287 -1572
<< polycont >>
rect -271 1538 -203 1572
rect -113 1538 -45 1572
rect 45 1538 113 1572
rect 203 1538 271 1572
rect -271 -1572 -203 -1538
rect -113 -1572 -45 -1538
rect 45 -1572 113 -1538
rect 203 -1572 271 -1538
<< locali >>
rect -447 1640 -351 1674
rect 351 1640 447 1674
rect -447 1578 -413 1640
rect 413 1578 447 1640
rect -287 1538 -271 1572
rect -203 1538 -187 1572
rect -129 1538 -113 1572
rect -45 1538 -29 1572
rect 29 1538 45 1572
rect 113 1538 129 1572
rect 187 1538 203 1572
rect 271 1538 287 1572
rect -333 1488 -299 1504
rect -333 -1504 -299 -1488
rect -175 1488 -141 1504
rect -175 -1504 -141 -1488
rect -17 1488 17 1504
rect -17 -1504 17 -1488
rect 141 1488 175 1504
rect 141 -1504 175 -1488
rect 299 1488 333 1504
rect 299 -1504 333 -1488
rect -287 -1572 -271 -1538
rect -203 -1572 -187 -1538
rect -129 -1572 -113 -1538
rect -45 -1572 -29 -1538
rect 29 -1572 45 -1538
rect 113 -1572 129 -1538
rect 187 -1572 203 -1538
rect 271 -1572 287 -1538
rect -447 -1674 -413 -1578
rect 413 -1674 447 -1578
<< viali >>
rect -271 1538 -203 1572
rect -113 1538 -45 1572
rect 45 1538 113 1572
rect 203 1538 271 1572
rect -333 -1488 -299 1488
rect -175 -1488 -141 1488
rect -17 -1488 17 1488
rect 141 -1488 175 1488
rect 299 -1488 333 1488
rect -271 -1572 -203 -1538
rect -113 -1572 -45 -1538
rect 45 -1572 113 -1538
rect 203 -1572 271 -1538
rect -413 -1674 -351 -1640
rect -351 -1674 351 -1640
rect 351 -1674 413 -1640
<< metal1 >>
rect -283 1572 -191 1578
rect -283 1538 -271 1572
rect -203 1538 -191 1572
rect -283 1532 -191 1538
rect -125 1572 -33 1578
rect -125 1538 -113 1572
rect -45 1538 -33 1572
rect -125 1532 -33 1538
rect 33 1572 125 1578
rect 33 1538 45 1572
rect 113 1538 125 1572
rect 33 1532 125 1538
rect 191 1572 283 1578
rect 191 1538 203 1572
rect 271 1538 283 1572
rect 191 1532 283 1538
rect -339 1488 -293 1500
rect -339 -1488 -333 1488
rect -299 -1488 -293 1488
rect -339 -1500 -293 -1488
rect -181 1488 -135 1500
rect -181 -1488 -175 1488
rect -141 -1488 -135 1488
rect -181 -1500 -135 -1488
rect -23 1488 23 1500
rect -23 -1488 -17 1488
rect 17 -1488 23 1488
rect -23 -1500 23 -1488
rect 135 1488 181 1500
rect 135 -1488 141 1488
rect 175 -1488 181 1488
rect 135 -1500 181 -1488
rect 293 1488 339 1500
rect 293 -1488 299 1488
rect 333 -1488 339 1488
rect 293 -1500 339 -1488
rect -283 -1538 -191 -1532
rect -283 -1572 -271 -1538
rect -203 -1572 -191 -1538
rect -283 -1578 -191 -1572
rect -125 -1538 -33 -1532
rect -125 -1572 -113 -1538
rect -45 -1572 -33 -1538
rect -125 -1578 -33 -1572
rect 33 -1538 125 -1532
rect 33 -1572 45 -1538
rect 113 -1572 125 -1538
rect 33 -1578 125 -1572
rect 191 -1538 283 -1532
rect 191 -1572 203 -1538
rect 271 -1572 283 -1538
rect 191 -1578 283 -1572
rect -425 -1640 425 -1634
rect -425 -1674 -413 -1640
rect 413 -1674 425 -1640
rect -425 -1680 425 -1674
<< properties >>
string FIXED_BBOX -430 -1657 430 1657
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 15.0 l 0.5 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
