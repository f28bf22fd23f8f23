magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1555 -2479 1555 2479
<< nwell >>
rect -295 -1219 295 1219
<< pmoslvt >>
rect -99 -1000 -29 1000
rect 29 -1000 99 1000
<< pdiff >>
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
<< pdiffc >>
rect -145 -988 -111 988
rect -17 -988 17 988
rect 111 -988 145 988
<< nsubdiff >>
rect -259 1149 -163 1183
rect 163 1149 259 1183
rect -259 1087 -225 1149
rect 225 1087 259 1149
rect -259 -1149 -225 -1087
rect 225 -1149 259 -1087
rect -259 -1183 -163 -1149
rect 163 -1183 259 -1149
<< nsubdiffcont >>
rect -163 1149 163 1183
rect -259 -1087 -225 1087
rect 225 -1087 259 1087
rect -163 -1183 163 -1149
<< poly >>
rect -99 1081 -29 1097
rect -99 1047 -83 1081
rect -45 1047 -29 1081
rect -99 1000 -29 1047
rect 29 1081 99 1097
rect 29 1047 45 1081
rect 83 1047 99 1081
rect 29 1000 99 1047
rect -99 -1047 -29 -1000
rect -99 -1081 -83 -1047
rect -45 -1081 -29 -1047
rect -99 -1097 -29 -1081
rect 29 -1047 99 -1000
rect 29 -1081 45 -1047
rect 83 -1081 99 -1047
rect 29 -1097 99 -1081
<< polycont >>
rect -83 1047 -45 1081
rect 45 1047 83 1081
rect -83 -1081 -45 -1047
rect 45 -1081 83 -1047
<< locali >>
rect -259 1087 -225 1183
rect 225 1087 259 1183
rect -99 1047 -83 1081
rect -45 1047 -29 1081
rect 29 1047 45 1081
rect 83 1047 99 1081
rect -145 988 -111 1004
rect -145 -1004 -111 -988
rect -17 988 17 1004
rect -17 -1004 17 -988
rect 111 988 145 1004
rect 111 -1004 145 -988
rect -99 -1081 -83 -1047
rect -45 -1081 -29 -1047
rect 29 -1081 45 -1047
rect 83 -1081 99 -1047
rect -259 -1149 -225 -1087
rect 225 -1149 259 -1087
rect -259 -1183 -163 -1149
rect 163 -1183 259 -1149
<< viali >>
rect -225 1149 -163 1183
rect -163 1149 163 1183
rect 163 1149 225 1183
rect -83 1047 -45 1081
rect 45 1047 83 1081
rect -145 -988 -111 988
rect -17 -988 17 988
rect 111 -988 145 988
rect -83 -1081 -45 -1047
rect 45 -1081 83 -1047
<< metal1 >>
rect -237 1183 237 1189
rect -237 1149 -225 1183
rect 225 1149 237 1183
rect -237 1143 237 1149
rect -95 1081 -33 1087
rect -95 1047 -83 1081
rect -45 1047 -33 1081
rect -95 1041 -33 1047
rect 33 1081 95 1087
rect 33 1047 45 1081
rect 83 1047 95 1081
rect 33 1041 95 1047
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
rect -95 -1047 -33 -1041
rect -95 -1081 -83 -1047
rect -45 -1081 -33 -1047
rect -95 -1087 -33 -1081
rect 33 -1047 95 -1041
rect 33 -1081 45 -1047
rect 83 -1081 95 -1047
rect 33 -1087 95 -1081
<< properties >>
string FIXED_BBOX -242 -1166 242 1166
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.35 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
