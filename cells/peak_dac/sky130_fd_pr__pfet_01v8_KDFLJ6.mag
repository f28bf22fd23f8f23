magic
tech sky130A
magscale 1 2
timestamp 1797922473
<< checkpaint >>
rect -2285 -1879 2285 1879
<< nwell >>
rect -1025 -619 1025 619
<< pmos >>
rect -829 -400 -29 400
rect 29 -400 829 400
<< pdiff >>
rect -887 388 -829 400
rect -887 -388 -875 388
rect -841 -388 -829 388
rect -887 -400 -829 -388
rect -29 388 29 400
rect -29 -388 -17 388
rect 17 -388 29 388
rect -29 -400 29 -388
rect 829 388 887 400
rect 829 -388 841 388
rect 875 -388 887 388
rect 829 -400 887 -388
<< pdiffc >>
rect -875 -388 -841 388
rect -17 -388 17 388
rect 841 -388 875 388
<< nsubdiff >>
rect -989 549 -893 583
rect 893 549 989 583
rect -989 487 -955 549
rect 955 487 989 549
rect -989 -549 -955 -487
rect 955 -549 989 -487
rect -989 -583 -893 -549
rect 893 -583 989 -549
<< nsubdiffcont >>
rect -893 549 893 583
rect -989 -487 -955 487
rect 955 -487 989 487
rect -893 -583 893 -549
<< poly >>
rect -829 481 -29 497
rect -829 447 -813 481
rect -45 447 -29 481
rect -829 400 -29 447
rect 29 481 829 497
rect 29 447 45 481
rect 813 447 829 481
rect 29 400 829 447
rect -829 -447 -29 -400
rect -829 -481 -813 -447
rect -45 -481 -29 -447
rect -829 -497 -29 -481
rect 29 -447 829 -400
rect 29 -481 45 -447
rect 813 -481 829 -447
rect 29 -497 829 -481
<< polycont >>
rect -813 447 -45 481
rect 45 447 813 481
rect -813 -481 -45 -447
rect 45 -481 813 -447
<< locali >>
rect -989 487 -955 583
rect 955 487 989 583
rect -829 447 -813 481
rect -45 447 -29 481
rect 29 447 45 481
rect 813 447 829 481
rect -875 388 -841 404
rect -875 -404 -841 -388
rect -17 388 17 404
rect -17 -404 17 -388
rect 841 388 875 404
rect 841 -404 875 -388
rect -829 -481 -813 -447
rect -45 -481 -29 -447
rect 29 -481 45 -447
rect 813 -481 829 -447
rect -989 -549 -955 -487
rect 955 -549 989 -487
rect -989 -583 -893 -549
rect 893 -583 989 -549
<< viali >>
rect -955 549 -893 583
rect -893 549 893 583
rect 893 549 955 583
rect -813 447 -45 481
rect 45 447 813 481
rect -875 -388 -841 388
rect -17 -388 17 388
rect 841 -388 875 388
rect -813 -481 -45 -447
rect 45 -481 813 -447
<< metal1 >>
rect -967 583 967 589
rect -967 549 -955 583
rect 955 549 967 583
rect -967 543 967 549
rect -825 481 -33 487
rect -825 447 -813 481
rect -45 447 -33 481
rect -825 441 -33 447
rect 33 481 825 487
rect 33 447 45 481
rect 813 447 825 481
rect 33 441 825 447
rect -881 388 -835 400
rect -881 -388 -875 388
rect -841 -388 -835 388
rect -881 -400 -835 -388
rect -23 388 23 400
rect -23 -388 -17 388
rect 17 -388 23 388
rect -23 -400 23 -388
rect 835 388 881 400
rect 835 -388 841 388
rect 875 -388 881 388
rect 835 -400 881 -388
rect -825 -447 -33 -441
rect -825 -481 -813 -447
rect -45 -481 -33 -447
rect -825 -487 -33 -481
rect 33 -447 825 -441
rect 33 -481 45 -447
rect 813 -481 825 -447
rect 33 -487 825 -481
<< properties >>
string FIXED_BBOX -972 -566 972 566
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 4.0 l 4 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
