magic
tech sky130A
magscale 1 2
timestamp 1797922473
<< checkpaint >>
rect -1856 -1580 1856 1580
<< pwell >>
rect -596 -320 596 320
<< nmoslvt >>
rect -400 -110 400 110
<< ndiff >>
rect -458 98 -400 110
rect -458 -98 -446 98
rect -412 -98 -400 98
rect -458 -110 -400 -98
rect 400 98 458 110
rect 400 -98 412 98
rect 446 -98 458 98
rect 400 -110 458 -98
<< ndiffc >>
rect -446 -98 -412 98
rect 412 -98 446 98
<< psubdiff >>
rect -560 250 -464 284
rect 464 250 560 284
rect -560 188 -526 250
rect 526 188 560 250
rect -560 -250 -526 -188
rect 526 -250 560 -188
rect -560 -284 -464 -250
rect 464 -284 560 -250
<< psubdiffcont >>
rect -464 250 464 284
rect -560 -188 -526 188
rect 526 -188 560 188
rect -464 -284 464 -250
<< poly >>
rect -400 182 400 198
rect -400 148 -384 182
rect 384 148 400 182
rect -400 110 400 148
rect -400 -148 400 -110
rect -400 -182 -384 -148
rect 384 -182 400 -148
rect -400 -198 400 -182
<< polycont >>
rect -384 148 384 182
rect -384 -182 384 -148
<< locali >>
rect -560 250 -464 284
rect 464 250 560 284
rect -560 188 -526 250
rect 526 188 560 250
rect -400 148 -384 182
rect 384 148 400 182
rect -446 98 -412 114
rect -446 -114 -412 -98
rect 412 98 446 114
rect 412 -114 446 -98
rect -400 -182 -384 -148
rect 384 -182 400 -148
rect -560 -284 -526 -188
rect 526 -284 560 -188
<< viali >>
rect -384 148 384 182
rect -446 -98 -412 98
rect 412 -98 446 98
rect -384 -182 384 -148
rect -526 -284 -464 -250
rect -464 -284 464 -250
rect 464 -284 526 -250
<< metal1 >>
rect -396 182 396 188
rect -396 148 -384 182
rect 384 148 396 182
rect -396 142 396 148
rect -452 98 -406 110
rect -452 -98 -446 98
rect -412 -98 -406 98
rect -452 -110 -406 -98
rect 406 98 452 110
rect 406 -98 412 98
rect 446 -98 452 98
rect 406 -110 452 -98
rect -396 -148 396 -142
rect -396 -182 -384 -148
rect 384 -182 396 -148
rect -396 -188 396 -182
rect -538 -250 538 -244
rect -538 -284 -526 -250
rect 526 -284 538 -250
rect -538 -290 538 -284
<< properties >>
string FIXED_BBOX -543 -267 543 267
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 1.1 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
