magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -1556 -1870 1556 1870
<< pwell >>
rect -296 -610 296 610
<< nmos >>
rect -100 -400 100 400
<< ndiff >>
rect -158 388 -100 400
rect -158 -388 -146 388
rect -112 -388 -100 388
rect -158 -400 -100 -388
rect 100 388 158 400
rect 100 -388 112 388
rect 146 -388 158 388
rect 100 -400 158 -388
<< ndiffc >>
rect -146 -388 -112 388
rect 112 -388 146 388
<< psubdiff >>
rect -260 540 -164 574
rect 164 540 260 574
rect -260 478 -226 540
rect 226 478 260 540
rect -260 -540 -226 -478
rect 226 -540 260 -478
rect -260 -574 -164 -540
rect 164 -574 260 -540
<< psubdiffcont >>
rect -164 540 164 574
rect -260 -478 -226 478
rect 226 -478 260 478
rect -164 -574 164 -540
<< poly >>
rect -100 472 100 488
rect -100 438 -84 472
rect 84 438 100 472
rect -100 400 100 438
rect -100 -438 100 -400
rect -100 -472 -84 -438
rect 84 -472 100 -438
rect -100 -488 100 -472
<< polycont >>
rect -84 438 84 472
rect -84 -472 84 -438
<< locali >>
rect -260 540 -164 574
rect 164 540 260 574
rect -260 478 -226 540
rect 226 478 260 540
rect -100 438 -84 472
rect 84 438 100 472
rect -146 388 -112 404
rect -146 -404 -112 -388
rect 112 388 146 404
rect 112 -404 146 -388
rect -100 -472 -84 -438
rect 84 -472 100 -438
rect -260 -574 -226 -478
rect 226 -574 260 -478
<< viali >>
rect -84 438 84 472
rect -146 -388 -112 388
rect 112 -388 146 388
rect -84 -472 84 -438
rect -226 -574 -164 -540
rect -164 -574 164 -540
rect 164 -574 226 -540
<< metal1 >>
rect -96 472 96 478
rect -96 438 -84 472
rect 84 438 96 472
rect -96 432 96 438
rect -152 388 -106 400
rect -152 -388 -146 388
rect -112 -388 -106 388
rect -152 -400 -106 -388
rect 106 388 152 400
rect 106 -388 112 388
rect 146 -388 152 388
rect 106 -400 152 -388
rect -96 -438 96 -432
rect -96 -472 -84 -438
rect 84 -472 96 -438
rect -96 -478 96 -472
rect -238 -540 238 -534
rect -238 -574 -226 -540
rect 226 -574 238 -540
rect -238 -580 238 -574
<< properties >>
string FIXED_BBOX -243 -557 243 557
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 4.0 l 1 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
