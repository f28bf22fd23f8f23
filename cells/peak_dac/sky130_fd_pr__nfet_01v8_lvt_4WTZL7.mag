magic
tech sky130A
magscale 1 2
timestamp 1797922473
<< checkpaint >>
rect -1856 -3870 1856 3870
<< pwell >>
rect -596 -2610 596 2610
<< nmoslvt >>
rect -400 -2400 400 2400
<< ndiff >>
rect -458 2388 -400 2400
rect -458 -2388 -446 2388
rect -412 -2388 -400 2388
rect -458 -2400 -400 -2388
rect 400 2388 458 2400
rect 400 -2388 412 2388
rect 446 -2388 458 2388
rect 400 -2400 458 -2388
<< ndiffc >>
rect -446 -2388 -412 2388
rect 412 -2388 446 2388
<< psubdiff >>
rect -560 2540 -464 2574
rect 464 2540 560 2574
rect -560 2478 -526 2540
rect 526 2478 560 2540
rect -560 -2540 -526 -2478
rect 526 -2540 560 -2478
rect -560 -2574 -464 -2540
rect 464 -2574 560 -2540
<< psubdiffcont >>
rect -464 2540 464 2574
rect -560 -2478 -526 2478
rect 526 -2478 560 2478
rect -464 -2574 464 -2540
<< poly >>
rect -400 2472 400 2488
rect -400 2438 -384 2472
rect 384 2438 400 2472
rect -400 2400 400 2438
rect -400 -2438 400 -2400
rect -400 -2472 -384 -2438
rect 384 -2472 400 -2438
rect -400 -2488 400 -2472
<< polycont >>
rect -384 2438 384 2472
rect -384 -2472 384 -2438
<< locali >>
rect -560 2540 -464 2574
rect 464 2540 560 2574
rect -560 2478 -526 2540
rect 526 2478 560 2540
rect -400 2438 -384 2472
rect 384 2438 400 2472
rect -446 2388 -412 2404
rect -446 -2404 -412 -2388
rect 412 2388 446 2404
rect 412 -2404 446 -2388
rect -400 -2472 -384 -2438
rect 384 -2472 400 -2438
rect -560 -2574 -526 -2478
rect 526 -2574 560 -2478
<< viali >>
rect -384 2438 384 2472
rect -446 -2388 -412 2388
rect 412 -2388 446 2388
rect -384 -2472 384 -2438
rect -526 -2574 -464 -2540
rect -464 -2574 464 -2540
rect 464 -2574 526 -2540
<< metal1 >>
rect -396 2472 396 2478
rect -396 2438 -384 2472
rect 384 2438 396 2472
rect -396 2432 396 2438
rect -452 2388 -406 2400
rect -452 -2388 -446 2388
rect -412 -2388 -406 2388
rect -452 -2400 -406 -2388
rect 406 2388 452 2400
rect 406 -2388 412 2388
rect 446 -2388 452 2388
rect 406 -2400 452 -2388
rect -396 -2438 396 -2432
rect -396 -2472 -384 -2438
rect 384 -2472 396 -2438
rect -396 -2478 396 -2472
rect -538 -2540 538 -2534
rect -538 -2574 -526 -2540
rect 526 -2574 538 -2540
rect -538 -2580 538 -2574
<< properties >>
string FIXED_BBOX -543 -2557 543 2557
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 24.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
