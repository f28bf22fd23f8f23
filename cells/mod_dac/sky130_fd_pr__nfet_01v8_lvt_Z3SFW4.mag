magic
tech sky130A
magscale 1 2
timestamp 1797474431
<< checkpaint >>
rect -1506 -2550 1506 2550
<< pwell >>
rect -246 -1290 246 1290
<< nmoslvt >>
rect -50 -1080 50 1080
<< ndiff >>
rect -108 1068 -50 1080
rect -108 -1068 -96 1068
rect -62 -1068 -50 1068
rect -108 -1080 -50 -1068
rect 50 1068 108 1080
rect 50 -1068 62 1068
rect 96 -1068 108 1068
rect 50 -1080 108 -1068
<< ndiffc >>
rect -96 -1068 -62 1068
rect 62 -1068 96 1068
<< psubdiff >>
rect -210 1220 -114 1254
rect 114 1220 210 1254
rect -210 1158 -176 1220
rect 176 1158 210 1220
rect -210 -1220 -176 -1158
rect 176 -1220 210 -1158
rect -210 -1254 -114 -1220
rect 114 -1254 210 -1220
<< psubdiffcont >>
rect -114 1220 114 1254
rect -210 -1158 -176 1158
rect 176 -1158 210 1158
rect -114 -1254 114 -1220
<< poly >>
rect -50 1152 50 1168
rect -50 1118 -34 1152
rect 34 1118 50 1152
rect -50 1080 50 1118
rect -50 -1118 50 -1080
rect -50 -1152 -34 -1118
rect 34 -1152 50 -1118
rect -50 -1168 50 -1152
<< polycont >>
rect -34 1118 34 1152
rect -34 -1152 34 -1118
<< locali >>
rect -210 1158 -176 1254
rect 176 1158 210 1254
rect -50 1118 -34 1152
rect 34 1118 50 1152
rect -96 1068 -62 1084
rect -96 -1084 -62 -1068
rect 62 1068 96 1084
rect 62 -1084 96 -1068
rect -50 -1152 -34 -1118
rect 34 -1152 50 -1118
rect -210 -1254 -176 -1158
rect 176 -1254 210 -1158
<< viali >>
rect -176 1220 -114 1254
rect -114 1220 114 1254
rect 114 1220 176 1254
rect -34 1118 34 1152
rect -96 -1068 -62 1068
rect 62 -1068 96 1068
rect -34 -1152 34 -1118
rect -176 -1254 -114 -1220
rect -114 -1254 114 -1220
rect 114 -1254 176 -1220
<< metal1 >>
rect -188 1254 188 1260
rect -188 1220 -176 1254
rect 176 1220 188 1254
rect -188 1214 188 1220
rect -46 1152 46 1158
rect -46 1118 -34 1152
rect 34 1118 46 1152
rect -46 1112 46 1118
rect -102 1068 -56 1080
rect -102 -1068 -96 1068
rect -62 -1068 -56 1068
rect -102 -1080 -56 -1068
rect 56 1068 102 1080
rect 56 -1068 62 1068
rect 96 -1068 102 1068
rect 56 -1080 102 -1068
rect -46 -1118 46 -1112
rect -46 -1152 -34 -1118
rect 34 -1152 46 -1118
rect -46 -1158 46 -1152
rect -188 -1220 188 -1214
rect -188 -1254 -176 -1220
rect 176 -1254 188 -1220
rect -188 -1260 188 -1254
<< properties >>
string FIXED_BBOX -193 -1237 193 1237
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.8 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
