magic
tech sky130A
magscale 1 2
timestamp 1797474433
<< checkpaint >>
rect -1471 -2550 1471 2550
<< pwell >>
rect -211 -1290 211 1290
<< nmoslvt >>
rect -15 -1080 15 1080
<< ndiff >>
rect -73 1068 -15 1080
rect -73 -1068 -61 1068
rect -27 -1068 -15 1068
rect -73 -1080 -15 -1068
rect 15 1068 73 1080
rect 15 -1068 27 1068
rect 61 -1068 73 1068
rect 15 -1080 73 -1068
<< ndiffc >>
rect -61 -1068 -27 1068
rect 27 -1068 61 1068
<< psubdiff >>
rect -175 1220 -79 1254
rect 79 1220 175 1254
rect -175 1158 -141 1220
rect 141 1158 175 1220
rect -175 -1220 -141 -1158
rect 141 -1220 175 -1158
rect -175 -1254 -79 -1220
rect 79 -1254 175 -1220
<< psubdiffcont >>
rect -79 1220 79 1254
rect -175 -1158 -141 1158
rect 141 -1158 175 1158
rect -79 -1254 79 -1220
<< poly >>
rect -33 1152 33 1168
rect -33 1118 -17 1152
rect 17 1118 33 1152
rect -33 1102 33 1118
rect -15 1080 15 1102
rect -15 -1102 15 -1080
rect -33 -1118 33 -1102
rect -33 -1152 -17 -1118
rect 17 -1152 33 -1118
rect -33 -1168 33 -1152
<< polycont >>
rect -17 1118 17 1152
rect -17 -1152 17 -1118
<< locali >>
rect -175 1220 -79 1254
rect 79 1220 175 1254
rect -175 1158 -141 1220
rect 141 1158 175 1220
rect -33 1118 -17 1152
rect 17 1118 33 1152
rect -61 1068 -27 1084
rect -61 -1084 -27 -1068
rect 27 1068 61 1084
rect 27 -1084 61 -1068
rect -33 -1152 -17 -1118
rect 17 -1152 33 -1118
rect -175 -1254 -141 -1158
rect 141 -1254 175 -1158
<< viali >>
rect -17 1118 17 1152
rect -61 -1068 -27 1068
rect 27 -1068 61 1068
rect -17 -1152 17 -1118
rect -141 -1254 -79 -1220
rect -79 -1254 79 -1220
rect 79 -1254 141 -1220
<< metal1 >>
rect -29 1152 29 1158
rect -29 1118 -17 1152
rect 17 1118 29 1152
rect -29 1112 29 1118
rect -67 1068 -21 1080
rect -67 -1068 -61 1068
rect -27 -1068 -21 1068
rect -67 -1080 -21 -1068
rect 21 1068 67 1080
rect 21 -1068 27 1068
rect 61 -1068 67 1068
rect 21 -1080 67 -1068
rect -29 -1118 29 -1112
rect -29 -1152 -17 -1118
rect 17 -1152 29 -1118
rect -29 -1158 29 -1152
rect -153 -1220 153 -1214
rect -153 -1254 -141 -1220
rect 141 -1254 153 -1220
rect -153 -1260 153 -1254
<< properties >>
string FIXED_BBOX -158 -1237 158 1237
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.8 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
