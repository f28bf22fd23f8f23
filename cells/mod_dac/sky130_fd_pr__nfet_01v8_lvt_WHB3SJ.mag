magic
tech sky130A
magscale 1 2
timestamp 1797922645
<< checkpaint >>
rect -1743 -2570 1743 2570
<< pwell >>
rect -483 -1310 483 1310
<< nmoslvt >>
rect -287 -1100 -187 1100
rect -129 -1100 -29 1100
rect 29 -1100 129 1100
rect 187 -1100 287 1100
<< ndiff >>
rect -345 1088 -287 1100
rect -345 -1088 -333 1088
rect -299 -1088 -287 1088
rect -345 -1100 -287 -1088
rect -187 1088 -129 1100
rect -187 -1088 -175 1088
rect -141 -1088 -129 1088
rect -187 -1100 -129 -1088
rect -29 1088 29 1100
rect -29 -1088 -17 1088
rect 17 -1088 29 1088
rect -29 -1100 29 -1088
rect 129 1088 187 1100
rect 129 -1088 141 1088
rect 175 -1088 187 1088
rect 129 -1100 187 -1088
rect 287 1088 345 1100
rect 287 -1088 299 1088
rect 333 -1088 345 1088
rect 287 -1100 345 -1088
<< ndiffc >>
rect -333 -1088 -299 1088
rect -175 -1088 -141 1088
rect -17 -1088 17 1088
rect 141 -1088 175 1088
rect 299 -1088 333 1088
<< psubdiff >>
rect -447 1240 -351 1274
rect 351 1240 447 1274
rect -447 1178 -413 1240
rect 413 1178 447 1240
rect -447 -1240 -413 -1178
rect 413 -1240 447 -1178
rect -447 -1274 -351 -1240
rect 351 -1274 447 -1240
<< psubdiffcont >>
rect -351 1240 351 1274
rect -447 -1178 -413 1178
rect 413 -1178 447 1178
rect -351 -1274 351 -1240
<< poly >>
rect -287 1172 -187 1188
rect -287 1138 -271 1172
rect -203 1138 -187 1172
rect -287 1100 -187 1138
rect -129 1172 -29 1188
rect -129 1138 -113 1172
rect -45 1138 -29 1172
rect -129 1100 -29 1138
rect 29 1172 129 1188
rect 29 1138 45 1172
rect 113 1138 129 1172
rect 29 1100 129 1138
rect 187 1172 287 1188
rect 187 1138 203 1172
rect 271 1138 287 1172
rect 187 1100 287 1138
rect -287 -1138 -187 -1100
rect -287 -1172 -271 -1138
rect -203 -1172 -187 -1138
rect -287 -1188 -187 -1172
rect -129 -1138 -29 -1100
rect -129 -1172 -113 -1138
rect -45 -1172 -29 -1138
rect -129 -1188 -29 -1172
rect 29 -1138 129 -1100
rect 29 -1172 45 -1138
rect 113 -1172 129 -1138
rect 29 -1188 129 -1172
rect 187 -1138 287 -1100
rect 187 -1172 203 -1138
rect 271 -1172 287 -1138
rect 187 -1188 287 -1172
<< polycont >>
rect -271 1138 -203 1172
rect -113 1138 -45 1172
rect 45 1138 113 1172
rect 203 1138 271 1172
rect -271 -1172 -203 -1138
rect -113 -1172 -45 -1138
rect 45 -1172 113 -1138
rect 203 -1172 271 -1138
<< locali >>
rect -447 1178 -413 1274
rect 413 1178 447 1274
rect -287 1138 -271 1172
rect -203 1138 -187 1172
rect -129 1138 -113 1172
rect -45 1138 -29 1172
rect 29 1138 45 1172
rect 113 1138 129 1172
rect 187 1138 203 1172
rect 271 1138 287 1172
rect -333 1088 -299 1104
rect -333 -1104 -299 -1088
rect -175 1088 -141 1104
rect -175 -1104 -141 -1088
rect -17 1088 17 1104
rect -17 -1104 17 -1088
rect 141 1088 175 1104
rect 141 -1104 175 -1088
rect 299 1088 333 1104
rect 299 -1104 333 -1088
rect -287 -1172 -271 -1138
rect -203 -1172 -187 -1138
rect -129 -1172 -113 -1138
rect -45 -1172 -29 -1138
rect 29 -1172 45 -1138
rect 113 -1172 129 -1138
rect 187 -1172 203 -1138
rect 271 -1172 287 -1138
rect -447 -1274 -413 -1178
rect 413 -1274 447 -1178
<< viali >>
rect -413 1240 -351 1274
rect -351 1240 351 1274
rect 351 1240 413 1274
rect -271 1138 -203 1172
rect -113 1138 -45 1172
rect 45 1138 113 1172
rect 203 1138 271 1172
rect -333 -1088 -299 1088
rect -175 -1088 -141 1088
rect -17 -1088 17 1088
rect 141 -1088 175 1088
rect 299 -1088 333 1088
rect -271 -1172 -203 -1138
rect -113 -1172 -45 -1138
rect 45 -1172 113 -1138
rect 203 -1172 271 -1138
rect -413 -1274 -351 -1240
rect -351 -1274 351 -1240
rect 351 -1274 413 -1240
<< metal1 >>
rect -425 1274 425 1280
rect -425 1240 -413 1274
rect 413 1240 425 1274
rect -425 1234 425 1240
rect -283 1172 -191 1178
rect -283 1138 -271 1172
rect -203 1138 -191 1172
rect -283 1132 -191 1138
rect -125 1172 -33 1178
rect -125 1138 -113 1172
rect -45 1138 -33 1172
rect -125 1132 -33 1138
rect 33 1172 125 1178
rect 33 1138 45 1172
rect 113 1138 125 1172
rect 33 1132 125 1138
rect 191 1172 283 1178
rect 191 1138 203 1172
rect 271 1138 283 1172
rect 191 1132 283 1138
rect -339 1088 -293 1100
rect -339 -1088 -333 1088
rect -299 -1088 -293 1088
rect -339 -1100 -293 -1088
rect -181 1088 -135 1100
rect -181 -1088 -175 1088
rect -141 -1088 -135 1088
rect -181 -1100 -135 -1088
rect -23 1088 23 1100
rect -23 -1088 -17 1088
rect 17 -1088 23 1088
rect -23 -1100 23 -1088
rect 135 1088 181 1100
rect 135 -1088 141 1088
rect 175 -1088 181 1088
rect 135 -1100 181 -1088
rect 293 1088 339 1100
rect 293 -1088 299 1088
rect 333 -1088 339 1088
rect 293 -1100 339 -1088
rect -283 -1138 -191 -1132
rect -283 -1172 -271 -1138
rect -203 -1172 -191 -1138
rect -283 -1178 -191 -1172
rect -125 -1138 -33 -1132
rect -125 -1172 -113 -1138
rect -45 -1172 -33 -1138
rect -125 -1178 -33 -1172
rect 33 -1138 125 -1132
rect 33 -1172 45 -1138
rect 113 -1172 125 -1138
rect 33 -1178 125 -1172
rect 191 -1138 283 -1132
rect 191 -1172 203 -1138
rect 271 -1172 283 -1138
rect 191 -1178 283 -1172
rect -425 -1240 425 -1234
rect -425 -1274 -413 -1240
rect 413 -1274 425 -1240
rect -425 -1280 425 -1274
<< properties >>
string FIXED_BBOX -430 -1257 430 1257
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 11.0 l 0.5 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
