magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1856 -1870 1856 1870
<< pwell >>
rect -596 -610 596 610
<< nmos >>
rect -400 -400 400 400
<< ndiff >>
rect -458 388 -400 400
rect -458 -388 -446 388
rect -412 -388 -400 388
rect -458 -400 -400 -388
rect 400 388 458 400
rect 400 -388 412 388
rect 446 -388 458 388
rect 400 -400 458 -388
<< ndiffc >>
rect -446 -388 -412 388
rect 412 -388 446 388
<< psubdiff >>
rect -560 540 -464 574
rect 464 540 560 574
rect -560 478 -526 540
rect 526 478 560 540
rect -560 -540 -526 -478
rect 526 -540 560 -478
rect -560 -574 -464 -540
rect 464 -574 560 -540
<< psubdiffcont >>
rect -464 540 464 574
rect -560 -478 -526 478
rect 526 -478 560 478
rect -464 -574 464 -540
<< poly >>
rect -400 472 400 488
rect -400 438 -384 472
rect 384 438 400 472
rect -400 400 400 438
rect -400 -438 400 -400
rect -400 -472 -384 -438
rect 384 -472 400 -438
rect -400 -488 400 -472
<< polycont >>
rect -384 438 384 472
rect -384 -472 384 -438
<< locali >>
rect -560 540 -464 574
rect 464 540 560 574
rect -560 478 -526 540
rect 526 478 560 540
rect -400 438 -384 472
rect 384 438 400 472
rect -446 388 -412 404
rect -446 -404 -412 -388
rect 412 388 446 404
rect 412 -404 446 -388
rect -400 -472 -384 -438
rect 384 -472 400 -438
rect -560 -574 -526 -478
rect 526 -574 560 -478
<< viali >>
rect -384 438 384 472
rect -446 -388 -412 388
rect 412 -388 446 388
rect -384 -472 384 -438
rect -526 -574 -464 -540
rect -464 -574 464 -540
rect 464 -574 526 -540
<< metal1 >>
rect -396 472 396 478
rect -396 438 -384 472
rect 384 438 396 472
rect -396 432 396 438
rect -452 388 -406 400
rect -452 -388 -446 388
rect -412 -388 -406 388
rect -452 -400 -406 -388
rect 406 388 452 400
rect 406 -388 412 388
rect 446 -388 452 388
rect 406 -400 452 -388
rect -396 -438 396 -432
rect -396 -472 -384 -438
rect 384 -472 396 -438
rect -396 -478 396 -472
rect -538 -540 538 -534
rect -538 -574 -526 -540
rect 526 -574 538 -540
rect -538 -580 538 -574
<< properties >>
string FIXED_BBOX -543 -557 543 557
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 4.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
