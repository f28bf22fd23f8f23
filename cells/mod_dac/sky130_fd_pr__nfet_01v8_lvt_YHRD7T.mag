magic
tech sky130A
magscale 1 2
timestamp 1797922644
<< checkpaint >>
rect -1506 -2570 1506 2570
<< pwell >>
rect -246 -1310 246 1310
<< nmoslvt >>
rect -50 -1100 50 1100
<< ndiff >>
rect -108 1088 -50 1100
rect -108 -1088 -96 1088
rect -62 -1088 -50 1088
rect -108 -1100 -50 -1088
rect 50 1088 108 1100
rect 50 -1088 62 1088
rect 96 -1088 108 1088
rect 50 -1100 108 -1088
<< ndiffc >>
rect -96 -1088 -62 1088
rect 62 -1088 96 1088
<< psubdiff >>
rect -210 1240 -114 1274
rect 114 1240 210 1274
rect -210 1178 -176 1240
rect 176 1178 210 1240
rect -210 -1240 -176 -1178
rect 176 -1240 210 -1178
rect -210 -1274 -114 -1240
rect 114 -1274 210 -1240
<< psubdiffcont >>
rect -114 1240 114 1274
rect -210 -1178 -176 1178
rect 176 -1178 210 1178
rect -114 -1274 114 -1240
<< poly >>
rect -50 1172 50 1188
rect -50 1138 -34 1172
rect 34 1138 50 1172
rect -50 1100 50 1138
rect -50 -1138 50 -1100
rect -50 -1172 -34 -1138
rect 34 -1172 50 -1138
rect -50 -1188 50 -1172
<< polycont >>
rect -34 1138 34 1172
rect -34 -1172 34 -1138
<< locali >>
rect -210 1178 -176 1274
rect 176 1178 210 1274
rect -50 1138 -34 1172
rect 34 1138 50 1172
rect -96 1088 -62 1104
rect -96 -1104 -62 -1088
rect 62 1088 96 1104
rect 62 -1104 96 -1088
rect -50 -1172 -34 -1138
rect 34 -1172 50 -1138
rect -210 -1274 -176 -1178
rect 176 -1274 210 -1178
<< viali >>
rect -176 1240 -114 1274
rect -114 1240 114 1274
rect 114 1240 176 1274
rect -34 1138 34 1172
rect -96 -1088 -62 1088
rect 62 -1088 96 1088
rect -34 -1172 34 -1138
rect -176 -1274 -114 -1240
rect -114 -1274 114 -1240
rect 114 -1274 176 -1240
<< metal1 >>
rect -188 1274 188 1280
rect -188 1240 -176 1274
rect 176 1240 188 1274
rect -188 1234 188 1240
rect -46 1172 46 1178
rect -46 1138 -34 1172
rect 34 1138 46 1172
rect -46 1132 46 1138
rect -102 1088 -56 1100
rect -102 -1088 -96 1088
rect -62 -1088 -56 1088
rect -102 -1100 -56 -1088
rect 56 1088 102 1100
rect 56 -1088 62 1088
rect 96 -1088 102 1088
rect 56 -1100 102 -1088
rect -46 -1138 46 -1132
rect -46 -1172 -34 -1138
rect 34 -1172 46 -1138
rect -46 -1178 46 -1172
rect -188 -1240 188 -1234
rect -188 -1274 -176 -1240
rect 176 -1274 188 -1240
rect -188 -1280 188 -1274
<< properties >>
string FIXED_BBOX -193 -1257 193 1257
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 11.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
