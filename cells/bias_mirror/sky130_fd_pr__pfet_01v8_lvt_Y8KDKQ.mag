magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1683 -2479 1683 2479
<< nwell >>
rect -423 -1219 423 1219
<< pmoslvt >>
rect -227 -1000 -157 1000
rect -99 -1000 -29 1000
rect 29 -1000 99 1000
rect 157 -1000 227 1000
<< pdiff >>
rect -285 988 -227 1000
rect -285 -988 -273 988
rect -239 -988 -227 988
rect -285 -1000 -227 -988
rect -157 988 -99 1000
rect -157 -988 -145 988
rect -111 -988 -99 988
rect -157 -1000 -99 -988
rect -29 988 29 1000
rect -29 -988 -17 988
rect 17 -988 29 988
rect -29 -1000 29 -988
rect 99 988 157 1000
rect 99 -988 111 988
rect 145 -988 157 988
rect 99 -1000 157 -988
rect 227 988 285 1000
rect 227 -988 239 988
rect 273 -988 285 988
rect 227 -1000 285 -988
<< pdiffc >>
rect -273 -988 -239 988
rect -145 -988 -111 988
rect -17 -988 17 988
rect 111 -988 145 988
rect 239 -988 273 988
<< nsubdiff >>
rect -387 1149 -291 1183
rect 291 1149 387 1183
rect -387 1087 -353 1149
rect 353 1087 387 1149
rect -387 -1149 -353 -1087
rect 353 -1149 387 -1087
rect -387 -1183 -291 -1149
rect 291 -1183 387 -1149
<< nsubdiffcont >>
rect -291 1149 291 1183
rect -387 -1087 -353 1087
rect 353 -1087 387 1087
rect -291 -1183 291 -1149
<< poly >>
rect -227 1081 -157 1097
rect -227 1047 -211 1081
rect -173 1047 -157 1081
rect -227 1000 -157 1047
rect -99 1081 -29 1097
rect -99 1047 -83 1081
rect -45 1047 -29 1081
rect -99 1000 -29 1047
rect 29 1081 99 1097
rect 29 1047 45 1081
rect 83 1047 99 1081
rect 29 1000 99 1047
rect 157 1081 227 1097
rect 157 1047 173 1081
rect 211 1047 227 1081
rect 157 1000 227 1047
rect -227 -1047 -157 -1000
rect -227 -1081 -211 -1047
rect -173 -1081 -157 -1047
rect -227 -1097 -157 -1081
rect -99 -1047 -29 -1000
rect -99 -1081 -83 -1047
rect -45 -1081 -29 -1047
rect -99 -1097 -29 -1081
rect 29 -1047 99 -1000
rect 29 -1081 45 -1047
rect 83 -1081 99 -1047
rect 29 -1097 99 -1081
rect 157 -1047 227 -1000
rect 157 -1081 173 -1047
rect 211 -1081 227 -1047
rect 157 -1097 227 -1081
<< polycont >>
rect -211 1047 -173 1081
rect -83 1047 -45 1081
rect 45 1047 83 1081
rect 173 1047 211 1081
rect -211 -1081 -173 -1047
rect -83 -1081 -45 -1047
rect 45 -1081 83 -1047
rect 173 -1081 211 -1047
<< locali >>
rect -387 1087 -353 1183
rect 353 1087 387 1183
rect -227 1047 -211 1081
rect -173 1047 -157 1081
rect -99 1047 -83 1081
rect -45 1047 -29 1081
rect 29 1047 45 1081
rect 83 1047 99 1081
rect 157 1047 173 1081
rect 211 1047 227 1081
rect -273 988 -239 1004
rect -273 -1004 -239 -988
rect -145 988 -111 1004
rect -145 -1004 -111 -988
rect -17 988 17 1004
rect -17 -1004 17 -988
rect 111 988 145 1004
rect 111 -1004 145 -988
rect 239 988 273 1004
rect 239 -1004 273 -988
rect -227 -1081 -211 -1047
rect -173 -1081 -157 -1047
rect -99 -1081 -83 -1047
rect -45 -1081 -29 -1047
rect 29 -1081 45 -1047
rect 83 -1081 99 -1047
rect 157 -1081 173 -1047
rect 211 -1081 227 -1047
rect -387 -1149 -353 -1087
rect 353 -1149 387 -1087
rect -387 -1183 -291 -1149
rect 291 -1183 387 -1149
<< viali >>
rect -353 1149 -291 1183
rect -291 1149 291 1183
rect 291 1149 353 1183
rect -211 1047 -173 1081
rect -83 1047 -45 1081
rect 45 1047 83 1081
rect 173 1047 211 1081
rect -273 -988 -239 988
rect -145 -988 -111 988
rect -17 -988 17 988
rect 111 -988 145 988
rect 239 -988 273 988
rect -211 -1081 -173 -1047
rect -83 -1081 -45 -1047
rect 45 -1081 83 -1047
rect 173 -1081 211 -1047
<< metal1 >>
rect -365 1183 365 1189
rect -365 1149 -353 1183
rect 353 1149 365 1183
rect -365 1143 365 1149
rect -223 1081 -161 1087
rect -223 1047 -211 1081
rect -173 1047 -161 1081
rect -223 1041 -161 1047
rect -95 1081 -33 1087
rect -95 1047 -83 1081
rect -45 1047 -33 1081
rect -95 1041 -33 1047
rect 33 1081 95 1087
rect 33 1047 45 1081
rect 83 1047 95 1081
rect 33 1041 95 1047
rect 161 1081 223 1087
rect 161 1047 173 1081
rect 211 1047 223 1081
rect 161 1041 223 1047
rect -279 988 -233 1000
rect -279 -988 -273 988
rect -239 -988 -233 988
rect -279 -1000 -233 -988
rect -151 988 -105 1000
rect -151 -988 -145 988
rect -111 -988 -105 988
rect -151 -1000 -105 -988
rect -23 988 23 1000
rect -23 -988 -17 988
rect 17 -988 23 988
rect -23 -1000 23 -988
rect 105 988 151 1000
rect 105 -988 111 988
rect 145 -988 151 988
rect 105 -1000 151 -988
rect 233 988 279 1000
rect 233 -988 239 988
rect 273 -988 279 988
rect 233 -1000 279 -988
rect -223 -1047 -161 -1041
rect -223 -1081 -211 -1047
rect -173 -1081 -161 -1047
rect -223 -1087 -161 -1081
rect -95 -1047 -33 -1041
rect -95 -1081 -83 -1047
rect -45 -1081 -33 -1047
rect -95 -1087 -33 -1081
rect 33 -1047 95 -1041
rect 33 -1081 45 -1047
rect 83 -1081 95 -1047
rect 33 -1087 95 -1081
rect 161 -1047 223 -1041
rect 161 -1081 173 -1047
rect 211 -1081 223 -1047
rect 161 -1087 223 -1081
<< properties >>
string FIXED_BBOX -370 -1166 370 1166
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.35 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
