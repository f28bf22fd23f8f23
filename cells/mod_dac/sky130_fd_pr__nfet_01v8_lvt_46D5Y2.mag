magic
tech sky130A
magscale 1 2
timestamp 1797474433
<< checkpaint >>
rect -1743 -2550 1743 2550
<< pwell >>
rect -483 -1290 483 1290
<< nmoslvt >>
rect -287 -1080 -187 1080
rect -129 -1080 -29 1080
rect 29 -1080 129 1080
rect 187 -1080 287 1080
<< ndiff >>
rect -345 1068 -287 1080
rect -345 -1068 -333 1068
rect -299 -1068 -287 1068
rect -345 -1080 -287 -1068
rect -187 1068 -129 1080
rect -187 -1068 -175 1068
rect -141 -1068 -129 1068
rect -187 -1080 -129 -1068
rect -29 1068 29 1080
rect -29 -1068 -17 1068
rect 17 -1068 29 1068
rect -29 -1080 29 -1068
rect 129 1068 187 1080
rect 129 -1068 141 1068
rect 175 -1068 187 1068
rect 129 -1080 187 -1068
rect 287 1068 345 1080
rect 287 -1068 299 1068
rect 333 -1068 345 1068
rect 287 -1080 345 -1068
<< ndiffc >>
rect -333 -1068 -299 1068
rect -175 -1068 -141 1068
rect -17 -1068 17 1068
rect 141 -1068 175 1068
rect 299 -1068 333 1068
<< psubdiff >>
rect -447 1220 -351 1254
rect 351 1220 447 1254
rect -447 1158 -413 1220
rect 413 1158 447 1220
rect -447 -1220 -413 -1158
rect 413 -1220 447 -1158
rect -447 -1254 -351 -1220
rect 351 -1254 447 -1220
<< psubdiffcont >>
rect -351 1220 351 1254
rect -447 -1158 -413 1158
rect 413 -1158 447 1158
rect -351 -1254 351 -1220
<< poly >>
rect -287 1152 -187 1168
rect -287 1118 -271 1152
rect -203 1118 -187 1152
rect -287 1080 -187 1118
rect -129 1152 -29 1168
rect -129 1118 -113 1152
rect -45 1118 -29 1152
rect -129 1080 -29 1118
rect 29 1152 129 1168
rect 29 1118 45 1152
rect 113 1118 129 1152
rect 29 1080 129 1118
rect 187 1152 287 1168
rect 187 1118 203 1152
rect 271 1118 287 1152
rect 187 1080 287 1118
rect -287 -1118 -187 -1080
rect -287 -1152 -271 -1118
rect -203 -1152 -187 -1118
rect -287 -1168 -187 -1152
rect -129 -1118 -29 -1080
rect -129 -1152 -113 -1118
rect -45 -1152 -29 -1118
rect -129 -1168 -29 -1152
rect 29 -1118 129 -1080
rect 29 -1152 45 -1118
rect 113 -1152 129 -1118
rect 29 -1168 129 -1152
rect 187 -1118 287 -1080
rect 187 -1152 203 -1118
rect 271 -1152 287 -1118
rect 187 -1168 287 -1152
<< polycont >>
rect -271 1118 -203 1152
rect -113 1118 -45 1152
rect 45 1118 113 1152
rect 203 1118 271 1152
rect -271 -1152 -203 -1118
rect -113 -1152 -45 -1118
rect 45 -1152 113 -1118
rect 203 -1152 271 -1118
<< locali >>
rect -447 1158 -413 1254
rect 413 1158 447 1254
rect -287 1118 -271 1152
rect -203 1118 -187 1152
rect -129 1118 -113 1152
rect -45 1118 -29 1152
rect 29 1118 45 1152
rect 113 1118 129 1152
rect 187 1118 203 1152
rect 271 1118 287 1152
rect -333 1068 -299 1084
rect -333 -1084 -299 -1068
rect -175 1068 -141 1084
rect -175 -1084 -141 -1068
rect -17 1068 17 1084
rect -17 -1084 17 -1068
rect 141 1068 175 1084
rect 141 -1084 175 -1068
rect 299 1068 333 1084
rect 299 -1084 333 -1068
rect -287 -1152 -271 -1118
rect -203 -1152 -187 -1118
rect -129 -1152 -113 -1118
rect -45 -1152 -29 -1118
rect 29 -1152 45 -1118
rect 113 -1152 129 -1118
rect 187 -1152 203 -1118
rect 271 -1152 287 -1118
rect -447 -1254 -413 -1158
rect 413 -1254 447 -1158
<< viali >>
rect -413 1220 -351 1254
rect -351 1220 351 1254
rect 351 1220 413 1254
rect -271 1118 -203 1152
rect -113 1118 -45 1152
rect 45 1118 113 1152
rect 203 1118 271 1152
rect -333 -1068 -299 1068
rect -175 -1068 -141 1068
rect -17 -1068 17 1068
rect 141 -1068 175 1068
rect 299 -1068 333 1068
rect -271 -1152 -203 -1118
rect -113 -1152 -45 -1118
rect 45 -1152 113 -1118
rect 203 -1152 271 -1118
rect -413 -1254 -351 -1220
rect -351 -1254 351 -1220
rect 351 -1254 413 -1220
<< metal1 >>
rect -425 1254 425 1260
rect -425 1220 -413 1254
rect 413 1220 425 1254
rect -425 1214 425 1220
rect -283 1152 -191 1158
rect -283 1118 -271 1152
rect -203 1118 -191 1152
rect -283 1112 -191 1118
rect -125 1152 -33 1158
rect -125 1118 -113 1152
rect -45 1118 -33 1152
rect -125 1112 -33 1118
rect 33 1152 125 1158
rect 33 1118 45 1152
rect 113 1118 125 1152
rect 33 1112 125 1118
rect 191 1152 283 1158
rect 191 1118 203 1152
rect 271 1118 283 1152
rect 191 1112 283 1118
rect -339 1068 -293 1080
rect -339 -1068 -333 1068
rect -299 -1068 -293 1068
rect -339 -1080 -293 -1068
rect -181 1068 -135 1080
rect -181 -1068 -175 1068
rect -141 -1068 -135 1068
rect -181 -1080 -135 -1068
rect -23 1068 23 1080
rect -23 -1068 -17 1068
rect 17 -1068 23 1068
rect -23 -1080 23 -1068
rect 135 1068 181 1080
rect 135 -1068 141 1068
rect 175 -1068 181 1068
rect 135 -1080 181 -1068
rect 293 1068 339 1080
rect 293 -1068 299 1068
rect 333 -1068 339 1068
rect 293 -1080 339 -1068
rect -283 -1118 -191 -1112
rect -283 -1152 -271 -1118
rect -203 -1152 -191 -1118
rect -283 -1158 -191 -1152
rect -125 -1118 -33 -1112
rect -125 -1152 -113 -1118
rect -45 -1152 -33 -1118
rect -125 -1158 -33 -1152
rect 33 -1118 125 -1112
rect 33 -1152 45 -1118
rect 113 -1152 125 -1118
rect 33 -1158 125 -1152
rect 191 -1118 283 -1112
rect 191 -1152 203 -1118
rect 271 -1152 283 -1118
rect 191 -1158 283 -1152
rect -425 -1220 425 -1214
rect -425 -1254 -413 -1220
rect 413 -1254 425 -1220
rect -425 -1260 425 -1254
<< properties >>
string FIXED_BBOX -430 -1237 430 1237
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.8 l 0.5 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
