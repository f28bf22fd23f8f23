magic
tech sky130A
magscale 1 2
timestamp 1797922645
<< checkpaint >>
rect -1523 -2550 1523 2550
<< pwell >>
rect -263 -1290 263 1290
<< nmoslvt >>
rect -63 -1080 -33 1080
rect 33 -1080 63 1080
<< ndiff >>
rect -125 1068 -63 1080
rect -125 -1068 -113 1068
rect -79 -1068 -63 1068
rect -125 -1080 -63 -1068
rect -33 1068 33 1080
rect -33 -1068 -17 1068
rect 17 -1068 33 1068
rect -33 -1080 33 -1068
rect 63 1068 125 1080
rect 63 -1068 79 1068
rect 113 -1068 125 1068
rect 63 -1080 125 -1068
<< ndiffc >>
rect -113 -1068 -79 1068
rect -17 -1068 17 1068
rect 79 -1068 113 1068
<< psubdiff >>
rect -227 1220 -131 1254
rect 131 1220 227 1254
rect -227 1158 -193 1220
rect 193 1158 227 1220
rect -227 -1220 -193 -1158
rect 193 -1220 227 -1158
rect -227 -1254 -131 -1220
rect 131 -1254 227 -1220
<< psubdiffcont >>
rect -131 1220 131 1254
rect -227 -1158 -193 1158
rect 193 -1158 227 1158
rect -131 -1254 131 -1220
<< poly >>
rect 15 1152 81 1168
rect 15 1118 31 1152
rect 65 1118 81 1152
rect -63 1080 -33 1106
rect 15 1102 81 1118
rect 33 1080 63 1102
rect -63 -1102 -33 -1080
rect -81 -1118 -15 -1102
rect 33 -1106 63 -1080
rect -81 -1152 -65 -1118
rect -31 -1152 -15 -1118
rect -81 -1168 -15 -1152
<< polycont >>
rect 31 1118 65 1152
rect -65 -1152 -31 -1118
<< locali >>
rect -227 1220 -131 1254
rect 131 1220 227 1254
rect -227 1158 -193 1220
rect 193 1158 227 1220
rect 15 1118 31 1152
rect 65 1118 81 1152
rect -113 1068 -79 1084
rect -113 -1084 -79 -1068
rect -17 1068 17 1084
rect -17 -1084 17 -1068
rect 79 1068 113 1084
rect 79 -1084 113 -1068
rect -81 -1152 -65 -1118
rect -31 -1152 -15 -1118
rect -227 -1254 -193 -1158
rect 193 -1254 227 -1158
<< viali >>
rect 31 1118 65 1152
rect -113 -1068 -79 1068
rect -17 -1068 17 1068
rect 79 -1068 113 1068
rect -65 -1152 -31 -1118
rect -193 -1254 -131 -1220
rect -131 -1254 131 -1220
rect 131 -1254 193 -1220
<< metal1 >>
rect 19 1152 77 1158
rect 19 1118 31 1152
rect 65 1118 77 1152
rect 19 1112 77 1118
rect -119 1068 -73 1080
rect -119 -1068 -113 1068
rect -79 -1068 -73 1068
rect -119 -1080 -73 -1068
rect -23 1068 23 1080
rect -23 -1068 -17 1068
rect 17 -1068 23 1068
rect -23 -1080 23 -1068
rect 73 1068 119 1080
rect 73 -1068 79 1068
rect 113 -1068 119 1068
rect 73 -1080 119 -1068
rect -77 -1118 -19 -1112
rect -77 -1152 -65 -1118
rect -31 -1152 -19 -1118
rect -77 -1158 -19 -1152
rect -205 -1220 205 -1214
rect -205 -1254 -193 -1220
rect 193 -1254 205 -1220
rect -205 -1260 205 -1254
<< properties >>
string FIXED_BBOX -210 -1237 210 1237
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.8 l 0.15 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
