magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1643 -2470 1643 2470
<< pwell >>
rect -383 -1210 383 1210
<< nmoslvt >>
rect -187 -1000 -137 1000
rect -79 -1000 -29 1000
rect 29 -1000 79 1000
rect 137 -1000 187 1000
<< ndiff >>
rect -245 988 -187 1000
rect -245 -988 -233 988
rect -199 -988 -187 988
rect -245 -1000 -187 -988
rect -137 988 -79 1000
rect -137 -988 -125 988
rect -91 -988 -79 988
rect -137 -1000 -79 -988
rect -29 988 29 1000
rect -29 -988 -17 988
rect 17 -988 29 988
rect -29 -1000 29 -988
rect 79 988 137 1000
rect 79 -988 91 988
rect 125 -988 137 988
rect 79 -1000 137 -988
rect 187 988 245 1000
rect 187 -988 199 988
rect 233 -988 245 988
rect 187 -1000 245 -988
<< ndiffc >>
rect -233 -988 -199 988
rect -125 -988 -91 988
rect -17 -988 17 988
rect 91 -988 125 988
rect 199 -988 233 988
<< psubdiff >>
rect -347 1140 -251 1174
rect 251 1140 347 1174
rect -347 1078 -313 1140
rect 313 1078 347 1140
rect -347 -1140 -313 -1078
rect 313 -1140 347 -1078
rect -347 -1174 -251 -1140
rect 251 -1174 347 -1140
<< psubdiffcont >>
rect -251 1140 251 1174
rect -347 -1078 -313 1078
rect 313 -1078 347 1078
rect -251 -1174 251 -1140
<< poly >>
rect -87 1072 -21 1088
rect -87 1038 -71 1072
rect -37 1038 -21 1072
rect -187 1000 -137 1026
rect -87 1022 -21 1038
rect 129 1072 195 1088
rect 129 1038 145 1072
rect 179 1038 195 1072
rect -79 1000 -29 1022
rect 29 1000 79 1026
rect 129 1022 195 1038
rect 137 1000 187 1022
rect -187 -1022 -137 -1000
rect -195 -1038 -129 -1022
rect -79 -1026 -29 -1000
rect 29 -1022 79 -1000
rect -195 -1072 -179 -1038
rect -145 -1072 -129 -1038
rect -195 -1088 -129 -1072
rect 21 -1038 87 -1022
rect 137 -1026 187 -1000
rect 21 -1072 37 -1038
rect 71 -1072 87 -1038
rect 21 -1088 87 -1072
<< polycont >>
rect -71 1038 -37 1072
rect 145 1038 179 1072
rect -179 -1072 -145 -1038
rect 37 -1072 71 -1038
<< locali >>
rect -347 1140 -251 1174
rect 251 1140 347 1174
rect -347 1078 -313 1140
rect 313 1078 347 1140
rect -87 1038 -71 1072
rect -37 1038 -21 1072
rect 129 1038 145 1072
rect 179 1038 195 1072
rect -233 988 -199 1004
rect -233 -1004 -199 -988
rect -125 988 -91 1004
rect -125 -1004 -91 -988
rect -17 988 17 1004
rect -17 -1004 17 -988
rect 91 988 125 1004
rect 91 -1004 125 -988
rect 199 988 233 1004
rect 199 -1004 233 -988
rect -195 -1072 -179 -1038
rect -145 -1072 -129 -1038
rect 21 -1072 37 -1038
rect 71 -1072 87 -1038
rect -347 -1174 -313 -1078
rect 313 -1174 347 -1078
<< viali >>
rect -71 1038 -37 1072
rect 145 1038 179 1072
rect -233 -988 -199 988
rect -125 -988 -91 988
rect -17 -988 17 988
rect 91 -988 125 988
rect 199 -988 233 988
rect -179 -1072 -145 -1038
rect 37 -1072 71 -1038
rect -313 -1174 -251 -1140
rect -251 -1174 251 -1140
rect 251 -1174 313 -1140
<< metal1 >>
rect -83 1072 -25 1078
rect -83 1038 -71 1072
rect -37 1038 -25 1072
rect -83 1032 -25 1038
rect 133 1072 191 1078
rect 133 1038 145 1072
rect 179 1038 191 1072
rect 133 1032 191 1038
rect -239 988 -193 1000
rect -239 -988 -233 988
rect -199 -988 -193 988
rect -239 -1000 -193 -988
rect -131 988 -85 1000
rect -131 -988 -125 988
rect -91 -988 -85 988
rect -131 -1000 -85 -988
rect -23 988 23 1000
rect -23 -988 -17 988
rect 17 -988 23 988
rect -23 -1000 23 -988
rect 85 988 131 1000
rect 85 -988 91 988
rect 125 -988 131 988
rect 85 -1000 131 -988
rect 193 988 239 1000
rect 193 -988 199 988
rect 233 -988 239 988
rect 193 -1000 239 -988
rect -191 -1038 -133 -1032
rect -191 -1072 -179 -1038
rect -145 -1072 -133 -1038
rect -191 -1078 -133 -1072
rect 25 -1038 83 -1032
rect 25 -1072 37 -1038
rect 71 -1072 83 -1038
rect 25 -1078 83 -1072
rect -325 -1140 325 -1134
rect -325 -1174 -313 -1140
rect 313 -1174 325 -1140
rect -325 -1180 325 -1174
<< properties >>
string FIXED_BBOX -330 -1157 330 1157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.25 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
