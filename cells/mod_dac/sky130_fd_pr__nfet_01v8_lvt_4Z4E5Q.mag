magic
tech sky130A
magscale 1 2
timestamp 1797922645
<< checkpaint >>
rect -1471 -2010 1471 2010
<< pwell >>
rect -211 -750 211 750
<< nmoslvt >>
rect -15 -540 15 540
<< ndiff >>
rect -73 528 -15 540
rect -73 -528 -61 528
rect -27 -528 -15 528
rect -73 -540 -15 -528
rect 15 528 73 540
rect 15 -528 27 528
rect 61 -528 73 528
rect 15 -540 73 -528
<< ndiffc >>
rect -61 -528 -27 528
rect 27 -528 61 528
<< psubdiff >>
rect -175 680 -79 714
rect 79 680 175 714
rect -175 618 -141 680
rect 141 618 175 680
rect -175 -680 -141 -618
rect 141 -680 175 -618
rect -175 -714 -79 -680
rect 79 -714 175 -680
<< psubdiffcont >>
rect -79 680 79 714
rect -175 -618 -141 618
rect 141 -618 175 618
rect -79 -714 79 -680
<< poly >>
rect -33 612 33 628
rect -33 578 -17 612
rect 17 578 33 612
rect -33 562 33 578
rect -15 540 15 562
rect -15 -562 15 -540
rect -33 -578 33 -562
rect -33 -612 -17 -578
rect 17 -612 33 -578
rect -33 -628 33 -612
<< polycont >>
rect -17 578 17 612
rect -17 -612 17 -578
<< locali >>
rect -175 680 -79 714
rect 79 680 175 714
rect -175 618 -141 680
rect 141 618 175 680
rect -33 578 -17 612
rect 17 578 33 612
rect -61 528 -27 544
rect -61 -544 -27 -528
rect 27 528 61 544
rect 27 -544 61 -528
rect -33 -612 -17 -578
rect 17 -612 33 -578
rect -175 -714 -141 -618
rect 141 -714 175 -618
<< viali >>
rect -17 578 17 612
rect -61 -528 -27 528
rect 27 -528 61 528
rect -17 -612 17 -578
rect -141 -714 -79 -680
rect -79 -714 79 -680
rect 79 -714 141 -680
<< metal1 >>
rect -29 612 29 618
rect -29 578 -17 612
rect 17 578 29 612
rect -29 572 29 578
rect -67 528 -21 540
rect -67 -528 -61 528
rect -27 -528 -21 528
rect -67 -540 -21 -528
rect 21 528 67 540
rect 21 -528 27 528
rect 61 -528 67 528
rect 21 -540 67 -528
rect -29 -578 29 -572
rect -29 -612 -17 -578
rect 17 -612 29 -578
rect -29 -618 29 -612
rect -153 -680 153 -674
rect -153 -714 -141 -680
rect 141 -714 153 -680
rect -153 -720 153 -714
<< properties >>
string FIXED_BBOX -158 -697 158 697
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 5.4 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
