magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -2714 -2479 2714 2479
<< nwell >>
rect -1454 -1219 1454 1219
<< pmoslvt >>
rect -1258 -1000 -458 1000
rect -400 -1000 400 1000
rect 458 -1000 1258 1000
<< pdiff >>
rect -1316 988 -1258 1000
rect -1316 -988 -1304 988
rect -1270 -988 -1258 988
rect -1316 -1000 -1258 -988
rect -458 988 -400 1000
rect -458 -988 -446 988
rect -412 -988 -400 988
rect -458 -1000 -400 -988
rect 400 988 458 1000
rect 400 -988 412 988
rect 446 -988 458 988
rect 400 -1000 458 -988
rect 1258 988 1316 1000
rect 1258 -988 1270 988
rect 1304 -988 1316 988
rect 1258 -1000 1316 -988
<< pdiffc >>
rect -1304 -988 -1270 988
rect -446 -988 -412 988
rect 412 -988 446 988
rect 1270 -988 1304 988
<< nsubdiff >>
rect -1418 1149 -1322 1183
rect 1322 1149 1418 1183
rect -1418 1087 -1384 1149
rect 1384 1087 1418 1149
rect -1418 -1149 -1384 -1087
rect 1384 -1149 1418 -1087
rect -1418 -1183 -1322 -1149
rect 1322 -1183 1418 -1149
<< nsubdiffcont >>
rect -1322 1149 1322 1183
rect -1418 -1087 -1384 1087
rect 1384 -1087 1418 1087
rect -1322 -1183 1322 -1149
<< poly >>
rect -1258 1081 -458 1097
rect -1258 1047 -1242 1081
rect -474 1047 -458 1081
rect -1258 1000 -458 1047
rect -400 1081 400 1097
rect -400 1047 -384 1081
rect 384 1047 400 1081
rect -400 1000 400 1047
rect 458 1081 1258 1097
rect 458 1047 474 1081
rect 1242 1047 1258 1081
rect 458 1000 1258 1047
rect -1258 -1047 -458 -1000
rect -1258 -1081 -1242 -1047
rect -474 -1081 -458 -1047
rect -1258 -1097 -458 -1081
rect -400 -1047 400 -1000
rect -400 -1081 -384 -1047
rect 384 -1081 400 -1047
rect -400 -1097 400 -1081
rect 458 -1047 1258 -1000
rect 458 -1081 474 -1047
rect 1242 -1081 1258 -1047
rect 458 -1097 1258 -1081
<< polycont >>
rect -1242 1047 -474 1081
rect -384 1047 384 1081
rect 474 1047 1242 1081
rect -1242 -1081 -474 -1047
rect -384 -1081 384 -1047
rect 474 -1081 1242 -1047
<< locali >>
rect -1418 1087 -1384 1183
rect 1384 1087 1418 1183
rect -1258 1047 -1242 1081
rect -474 1047 -458 1081
rect -400 1047 -384 1081
rect 384 1047 400 1081
rect 458 1047 474 1081
rect 1242 1047 1258 1081
rect -1304 988 -1270 1004
rect -1304 -1004 -1270 -988
rect -446 988 -412 1004
rect -446 -1004 -412 -988
rect 412 988 446 1004
rect 412 -1004 446 -988
rect 1270 988 1304 1004
rect 1270 -1004 1304 -988
rect -1258 -1081 -1242 -1047
rect -474 -1081 -458 -1047
rect -400 -1081 -384 -1047
rect 384 -1081 400 -1047
rect 458 -1081 474 -1047
rect 1242 -1081 1258 -1047
rect -1418 -1149 -1384 -1087
rect 1384 -1149 1418 -1087
rect -1418 -1183 -1322 -1149
rect 1322 -1183 1418 -1149
<< viali >>
rect -1384 1149 -1322 1183
rect -1322 1149 1322 1183
rect 1322 1149 1384 1183
rect -1242 1047 -474 1081
rect -384 1047 384 1081
rect 474 1047 1242 1081
rect -1304 -988 -1270 988
rect -446 -988 -412 988
rect 412 -988 446 988
rect 1270 -988 1304 988
rect -1242 -1081 -474 -1047
rect -384 -1081 384 -1047
rect 474 -1081 1242 -1047
<< metal1 >>
rect -1396 1183 1396 1189
rect -1396 1149 -1384 1183
rect 1384 1149 1396 1183
rect -1396 1143 1396 1149
rect -1254 1081 -462 1087
rect -1254 1047 -1242 1081
rect -474 1047 -462 1081
rect -1254 1041 -462 1047
rect -396 1081 396 1087
rect -396 1047 -384 1081
rect 384 1047 396 1081
rect -396 1041 396 1047
rect 462 1081 1254 1087
rect 462 1047 474 1081
rect 1242 1047 1254 1081
rect 462 1041 1254 1047
rect -1310 988 -1264 1000
rect -1310 -988 -1304 988
rect -1270 -988 -1264 988
rect -1310 -1000 -1264 -988
rect -452 988 -406 1000
rect -452 -988 -446 988
rect -412 -988 -406 988
rect -452 -1000 -406 -988
rect 406 988 452 1000
rect 406 -988 412 988
rect 446 -988 452 988
rect 406 -1000 452 -988
rect 1264 988 1310 1000
rect 1264 -988 1270 988
rect 1304 -988 1310 988
rect 1264 -1000 1310 -988
rect -1254 -1047 -462 -1041
rect -1254 -1081 -1242 -1047
rect -474 -1081 -462 -1047
rect -1254 -1087 -462 -1081
rect -396 -1047 396 -1041
rect -396 -1081 -384 -1047
rect 384 -1081 396 -1047
rect -396 -1087 396 -1081
rect 462 -1047 1254 -1041
rect 462 -1081 474 -1047
rect 1242 -1081 1254 -1047
rect 462 -1087 1254 -1081
<< properties >>
string FIXED_BBOX -1401 -1166 1401 1166
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 10.0 l 4 m 1 nf 3 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
