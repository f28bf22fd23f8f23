magic
tech sky130A
magscale 1 2
timestamp 1797474433
<< checkpaint >>
rect -1619 -2550 1619 2550
<< pwell >>
rect -359 -1290 359 1290
<< nmoslvt >>
rect -159 -1080 -129 1080
rect -63 -1080 -33 1080
rect 33 -1080 63 1080
rect 129 -1080 159 1080
<< ndiff >>
rect -221 1068 -159 1080
rect -221 -1068 -209 1068
rect -175 -1068 -159 1068
rect -221 -1080 -159 -1068
rect -129 1068 -63 1080
rect -129 -1068 -113 1068
rect -79 -1068 -63 1068
rect -129 -1080 -63 -1068
rect -33 1068 33 1080
rect -33 -1068 -17 1068
rect 17 -1068 33 1068
rect -33 -1080 33 -1068
rect 63 1068 129 1080
rect 63 -1068 79 1068
rect 113 -1068 129 1068
rect 63 -1080 129 -1068
rect 159 1068 221 1080
rect 159 -1068 175 1068
rect 209 -1068 221 1068
rect 159 -1080 221 -1068
<< ndiffc >>
rect -209 -1068 -175 1068
rect -113 -1068 -79 1068
rect -17 -1068 17 1068
rect 79 -1068 113 1068
rect 175 -1068 209 1068
<< psubdiff >>
rect -323 1220 -227 1254
rect 227 1220 323 1254
rect -323 1158 -289 1220
rect 289 1158 323 1220
rect -323 -1220 -289 -1158
rect 289 -1220 323 -1158
rect -323 -1254 -227 -1220
rect 227 -1254 323 -1220
<< psubdiffcont >>
rect -227 1220 227 1254
rect -323 -1158 -289 1158
rect 289 -1158 323 1158
rect -227 -1254 227 -1220
<< poly >>
rect -81 1152 -15 1168
rect -81 1118 -65 1152
rect -31 1118 -15 1152
rect -159 1080 -129 1106
rect -81 1102 -15 1118
rect 111 1152 177 1168
rect 111 1118 127 1152
rect 161 1118 177 1152
rect -63 1080 -33 1102
rect 33 1080 63 1106
rect 111 1102 177 1118
rect 129 1080 159 1102
rect -159 -1102 -129 -1080
rect -177 -1118 -111 -1102
rect -63 -1106 -33 -1080
rect 33 -1102 63 -1080
rect -177 -1152 -161 -1118
rect -127 -1152 -111 -1118
rect -177 -1168 -111 -1152
rect 15 -1118 81 -1102
rect 129 -1106 159 -1080
rect 15 -1152 31 -1118
rect 65 -1152 81 -1118
rect 15 -1168 81 -1152
<< polycont >>
rect -65 1118 -31 1152
rect 127 1118 161 1152
rect -161 -1152 -127 -1118
rect 31 -1152 65 -1118
<< locali >>
rect -323 1220 -227 1254
rect 227 1220 323 1254
rect -323 1158 -289 1220
rect 289 1158 323 1220
rect -81 1118 -65 1152
rect -31 1118 -15 1152
rect 111 1118 127 1152
rect 161 1118 177 1152
rect -209 1068 -175 1084
rect -209 -1084 -175 -1068
rect -113 1068 -79 1084
rect -113 -1084 -79 -1068
rect -17 1068 17 1084
rect -17 -1084 17 -1068
rect 79 1068 113 1084
rect 79 -1084 113 -1068
rect 175 1068 209 1084
rect 175 -1084 209 -1068
rect -177 -1152 -161 -1118
rect -127 -1152 -111 -1118
rect 15 -1152 31 -1118
rect 65 -1152 81 -1118
rect -323 -1254 -289 -1158
rect 289 -1254 323 -1158
<< viali >>
rect -65 1118 -31 1152
rect 127 1118 161 1152
rect -209 -1068 -175 1068
rect -113 -1068 -79 1068
rect -17 -1068 17 1068
rect 79 -1068 113 1068
rect 175 -1068 209 1068
rect -161 -1152 -127 -1118
rect 31 -1152 65 -1118
rect -289 -1254 -227 -1220
rect -227 -1254 227 -1220
rect 227 -1254 289 -1220
<< metal1 >>
rect -77 1152 -19 1158
rect -77 1118 -65 1152
rect -31 1118 -19 1152
rect -77 1112 -19 1118
rect 115 1152 173 1158
rect 115 1118 127 1152
rect 161 1118 173 1152
rect 115 1112 173 1118
rect -215 1068 -169 1080
rect -215 -1068 -209 1068
rect -175 -1068 -169 1068
rect -215 -1080 -169 -1068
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
rect 169 1068 215 1080
rect 169 -1068 175 1068
rect 209 -1068 215 1068
rect 169 -1080 215 -1068
rect -173 -1118 -115 -1112
rect -173 -1152 -161 -1118
rect -127 -1152 -115 -1118
rect -173 -1158 -115 -1152
rect 19 -1118 77 -1112
rect 19 -1152 31 -1118
rect 65 -1152 77 -1118
rect 19 -1158 77 -1152
rect -301 -1220 301 -1214
rect -301 -1254 -289 -1220
rect 289 -1254 301 -1220
rect -301 -1260 301 -1254
<< properties >>
string FIXED_BBOX -306 -1237 306 1237
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.8 l 0.15 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
