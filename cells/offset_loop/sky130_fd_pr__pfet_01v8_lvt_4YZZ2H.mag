magic
tech sky130A
magscale 1 2
timestamp 1797441159
<< checkpaint >>
rect -1856 -2479 1856 2479
<< nwell >>
rect -596 -1219 596 1219
<< pmoslvt >>
rect -400 -1000 400 1000
<< pdiff >>
rect -458 988 -400 1000
rect -458 -988 -446 988
rect -412 -988 -400 988
rect -458 -1000 -400 -988
rect 400 988 458 1000
rect 400 -988 412 988
rect 446 -988 458 988
rect 400 -1000 458 -988
<< pdiffc >>
rect -446 -988 -412 988
rect 412 -988 446 988
<< nsubdiff >>
rect -560 1149 -464 1183
rect 464 1149 560 1183
rect -560 1087 -526 1149
rect 526 1087 560 1149
rect -560 -1149 -526 -1087
rect 526 -1149 560 -1087
rect -560 -1183 -464 -1149
rect 464 -1183 560 -1149
<< nsubdiffcont >>
rect -464 1149 464 1183
rect -560 -1087 -526 1087
rect 526 -1087 560 1087
rect -464 -1183 464 -1149
<< poly >>
rect -400 1081 400 1097
rect -400 1047 -384 1081
rect 384 1047 400 1081
rect -400 1000 400 1047
rect -400 -1047 400 -1000
rect -400 -1081 -384 -1047
rect 384 -1081 400 -1047
rect -400 -1097 400 -1081
<< polycont >>
rect -384 1047 384 1081
rect -384 -1081 384 -1047
<< locali >>
rect -560 1087 -526 1183
rect 526 1087 560 1183
rect -400 1047 -384 1081
rect 384 1047 400 1081
rect -446 988 -412 1004
rect -446 -1004 -412 -988
rect 412 988 446 1004
rect 412 -1004 446 -988
rect -400 -1081 -384 -1047
rect 384 -1081 400 -1047
rect -560 -1149 -526 -1087
rect 526 -1149 560 -1087
rect -560 -1183 -464 -1149
rect 464 -1183 560 -1149
<< viali >>
rect -526 1149 -464 1183
rect -464 1149 464 1183
rect 464 1149 526 1183
rect -384 1047 384 1081
rect -446 -988 -412 988
rect 412 -988 446 988
rect -384 -1081 384 -1047
<< metal1 >>
rect -538 1183 538 1189
rect -538 1149 -526 1183
rect 526 1149 538 1183
rect -538 1143 538 1149
rect -396 1081 396 1087
rect -396 1047 -384 1081
rect 384 1047 396 1081
rect -396 1041 396 1047
rect -452 988 -406 1000
rect -452 -988 -446 988
rect -412 -988 -406 988
rect -452 -1000 -406 -988
rect 406 988 452 1000
rect 406 -988 412 988
rect 446 -988 452 988
rect 406 -1000 452 -988
rect -396 -1047 396 -1041
rect -396 -1081 -384 -1047
rect 384 -1081 396 -1047
rect -396 -1087 396 -1081
<< properties >>
string FIXED_BBOX -543 -1166 543 1166
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 10.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
