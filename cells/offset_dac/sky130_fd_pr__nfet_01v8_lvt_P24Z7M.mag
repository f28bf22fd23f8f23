magic
tech sky130A
magscale 1 2
timestamp 1797473756
<< checkpaint >>
rect -1856 -1570 1856 1570
<< pwell >>
rect -596 -310 596 310
<< nmoslvt >>
rect -400 -100 400 100
<< ndiff >>
rect -458 88 -400 100
rect -458 -88 -446 88
rect -412 -88 -400 88
rect -458 -100 -400 -88
rect 400 88 458 100
rect 400 -88 412 88
rect 446 -88 458 88
rect 400 -100 458 -88
<< ndiffc >>
rect -446 -88 -412 88
rect 412 -88 446 88
<< psubdiff >>
rect -560 240 -464 274
rect 464 240 560 274
rect -560 178 -526 240
rect 526 178 560 240
rect -560 -240 -526 -178
rect 526 -240 560 -178
rect -560 -274 -464 -240
rect 464 -274 560 -240
<< psubdiffcont >>
rect -464 240 464 274
rect -560 -178 -526 178
rect 526 -178 560 178
rect -464 -274 464 -240
<< poly >>
rect -400 172 400 188
rect -400 138 -384 172
rect 384 138 400 172
rect -400 100 400 138
rect -400 -138 400 -100
rect -400 -172 -384 -138
rect 384 -172 400 -138
rect -400 -188 400 -172
<< polycont >>
rect -384 138 384 172
rect -384 -172 384 -138
<< locali >>
rect -560 240 -464 274
rect 464 240 560 274
rect -400 138 -384 172
rect 384 138 400 172
rect -446 88 -412 104
rect -446 -104 -412 -88
rect 412 88 446 104
rect 412 -104 446 -88
rect -400 -172 -384 -138
rect 384 -172 400 -138
rect -560 -274 -464 -240
rect 464 -274 560 -240
<< viali >>
rect -560 178 -526 240
rect -560 -178 -526 178
rect 526 178 560 240
rect -384 138 384 172
rect -446 -88 -412 88
rect 412 -88 446 88
rect -384 -172 384 -138
rect -560 -240 -526 -178
rect 526 -178 560 178
rect 526 -240 560 -178
<< metal1 >>
rect -566 240 -520 252
rect -566 -240 -560 240
rect -526 -240 -520 240
rect 520 240 566 252
rect -396 172 396 178
rect -396 138 -384 172
rect 384 138 396 172
rect -396 132 396 138
rect -452 88 -406 100
rect -452 -88 -446 88
rect -412 -88 -406 88
rect -452 -100 -406 -88
rect 406 88 452 100
rect 406 -88 412 88
rect 446 -88 452 88
rect 406 -100 452 -88
rect -396 -138 396 -132
rect -396 -172 -384 -138
rect 384 -172 396 -138
rect -396 -178 396 -172
rect -566 -252 -520 -240
rect 520 -240 526 240
rect 560 -240 566 240
rect 520 -252 566 -240
<< properties >>
string FIXED_BBOX -543 -257 543 257
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 1.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 100 viagl 100 viagt 0
<< end >>
