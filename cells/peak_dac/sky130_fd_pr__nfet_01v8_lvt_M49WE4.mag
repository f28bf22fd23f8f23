magic
tech sky130A
magscale 1 2
timestamp 1797409785
<< checkpaint >>
rect -1856 -3770 1856 3770
<< pwell >>
rect -596 -2510 596 2510
<< nmoslvt >>
rect -400 -2300 400 2300
<< ndiff >>
rect -458 2288 -400 2300
rect -458 -2288 -446 2288
rect -412 -2288 -400 2288
rect -458 -2300 -400 -2288
rect 400 2288 458 2300
rect 400 -2288 412 2288
rect 446 -2288 458 2288
rect 400 -2300 458 -2288
<< ndiffc >>
rect -446 -2288 -412 2288
rect 412 -2288 446 2288
<< psubdiff >>
rect -560 2440 -464 2474
rect 464 2440 560 2474
rect -560 2378 -526 2440
rect 526 2378 560 2440
rect -560 -2440 -526 -2378
rect 526 -2440 560 -2378
rect -560 -2474 -464 -2440
rect 464 -2474 560 -2440
<< psubdiffcont >>
rect -464 2440 464 2474
rect -560 -2378 -526 2378
rect 526 -2378 560 2378
rect -464 -2474 464 -2440
<< poly >>
rect -400 2372 400 2388
rect -400 2338 -384 2372
rect 384 2338 400 2372
rect -400 2300 400 2338
rect -400 -2338 400 -2300
rect -400 -2372 -384 -2338
rect 384 -2372 400 -2338
rect -400 -2388 400 -2372
<< polycont >>
rect -384 2338 384 2372
rect -384 -2372 384 -2338
<< locali >>
rect -560 2440 -464 2474
rect 464 2440 560 2474
rect -560 2378 -526 2440
rect 526 2378 560 2440
rect -400 2338 -384 2372
rect 384 2338 400 2372
rect -446 2288 -412 2304
rect -446 -2304 -412 -2288
rect 412 2288 446 2304
rect 412 -2304 446 -2288
rect -400 -2372 -384 -2338
rect 384 -2372 400 -2338
rect -560 -2474 -526 -2378
rect 526 -2474 560 -2378
<< viali >>
rect -384 2338 384 2372
rect -446 -2288 -412 2288
rect 412 -2288 446 2288
rect -384 -2372 384 -2338
rect -526 -2474 -464 -2440
rect -464 -2474 464 -2440
rect 464 -2474 526 -2440
<< metal1 >>
rect -396 2372 396 2378
rect -396 2338 -384 2372
rect 384 2338 396 2372
rect -396 2332 396 2338
rect -452 2288 -406 2300
rect -452 -2288 -446 2288
rect -412 -2288 -406 2288
rect -452 -2300 -406 -2288
rect 406 2288 452 2300
rect 406 -2288 412 2288
rect 446 -2288 452 2288
rect 406 -2300 452 -2288
rect -396 -2338 396 -2332
rect -396 -2372 -384 -2338
rect 384 -2372 396 -2338
rect -396 -2378 396 -2372
rect -538 -2440 538 -2434
rect -538 -2474 -526 -2440
rect 526 -2474 538 -2440
rect -538 -2480 538 -2474
<< properties >>
string FIXED_BBOX -543 -2457 543 2457
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 23.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
