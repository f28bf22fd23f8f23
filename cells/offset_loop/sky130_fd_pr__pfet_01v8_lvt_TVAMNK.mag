magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1506 -1879 1506 1879
<< nwell >>
rect -246 -619 246 619
<< pmoslvt >>
rect -50 -400 50 400
<< pdiff >>
rect -108 388 -50 400
rect -108 -388 -96 388
rect -62 -388 -50 388
rect -108 -400 -50 -388
rect 50 388 108 400
rect 50 -388 62 388
rect 96 -388 108 388
rect 50 -400 108 -388
<< pdiffc >>
rect -96 -388 -62 388
rect 62 -388 96 388
<< nsubdiff >>
rect -210 549 -114 583
rect 114 549 210 583
rect -210 487 -176 549
rect 176 487 210 549
rect -210 -549 -176 -487
rect 176 -549 210 -487
rect -210 -583 -114 -549
rect 114 -583 210 -549
<< nsubdiffcont >>
rect -114 549 114 583
rect -210 -487 -176 487
rect 176 -487 210 487
rect -114 -583 114 -549
<< poly >>
rect -50 481 50 497
rect -50 447 -34 481
rect 34 447 50 481
rect -50 400 50 447
rect -50 -447 50 -400
rect -50 -481 -34 -447
rect 34 -481 50 -447
rect -50 -497 50 -481
<< polycont >>
rect -34 447 34 481
rect -34 -481 34 -447
<< locali >>
rect -210 487 -176 583
rect 176 487 210 583
rect -50 447 -34 481
rect 34 447 50 481
rect -96 388 -62 404
rect -96 -404 -62 -388
rect 62 388 96 404
rect 62 -404 96 -388
rect -50 -481 -34 -447
rect 34 -481 50 -447
rect -210 -549 -176 -487
rect 176 -549 210 -487
rect -210 -583 -114 -549
rect 114 -583 210 -549
<< viali >>
rect -176 549 -114 583
rect -114 549 114 583
rect 114 549 176 583
rect -34 447 34 481
rect -96 -388 -62 388
rect 62 -388 96 388
rect -34 -481 34 -447
<< metal1 >>
rect -188 583 188 589
rect -188 549 -176 583
rect 176 549 188 583
rect -188 543 188 549
rect -46 481 46 487
rect -46 447 -34 481
rect 34 447 46 481
rect -46 441 46 447
rect -102 388 -56 400
rect -102 -388 -96 388
rect -62 -388 -56 388
rect -102 -400 -56 -388
rect 56 388 102 400
rect 56 -388 62 388
rect 96 -388 102 388
rect 56 -400 102 -388
rect -46 -447 46 -441
rect -46 -481 -34 -447
rect 34 -481 46 -447
rect -46 -487 46 -481
<< properties >>
string FIXED_BBOX -193 -566 193 566
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 4.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
