magic
tech sky130A
magscale 1 2
timestamp 1797408728
<< checkpaint >>
rect -1506 -2470 1506 2470
<< pwell >>
rect -246 -1210 246 1210
<< nmoslvt >>
rect -50 -1000 50 1000
<< ndiff >>
rect -108 988 -50 1000
rect -108 -988 -96 988
rect -62 -988 -50 988
rect -108 -1000 -50 -988
rect 50 988 108 1000
rect 50 -988 62 988
rect 96 -988 108 988
rect 50 -1000 108 -988
<< ndiffc >>
rect -96 -988 -62 988
rect 62 -988 96 988
<< psubdiff >>
rect -210 1140 -114 1174
rect 114 1140 210 1174
rect -210 1078 -176 1140
rect 176 1078 210 1140
rect -210 -1140 -176 -1078
rect 176 -1140 210 -1078
rect -210 -1174 -114 -1140
rect 114 -1174 210 -1140
<< psubdiffcont >>
rect -114 1140 114 1174
rect -210 -1078 -176 1078
rect 176 -1078 210 1078
rect -114 -1174 114 -1140
<< poly >>
rect -50 1072 50 1088
rect -50 1038 -34 1072
rect 34 1038 50 1072
rect -50 1000 50 1038
rect -50 -1038 50 -1000
rect -50 -1072 -34 -1038
rect 34 -1072 50 -1038
rect -50 -1088 50 -1072
<< polycont >>
rect -34 1038 34 1072
rect -34 -1072 34 -1038
<< locali >>
rect -210 1140 -114 1174
rect 114 1140 210 1174
rect -210 1078 -176 1140
rect 176 1078 210 1140
rect -50 1038 -34 1072
rect 34 1038 50 1072
rect -96 988 -62 1004
rect -96 -1004 -62 -988
rect 62 988 96 1004
rect 62 -1004 96 -988
rect -50 -1072 -34 -1038
rect 34 -1072 50 -1038
rect -210 -1174 -176 -1078
rect 176 -1174 210 -1078
<< viali >>
rect -34 1038 34 1072
rect -96 -988 -62 988
rect 62 -988 96 988
rect -34 -1072 34 -1038
rect -176 -1174 -114 -1140
rect -114 -1174 114 -1140
rect 114 -1174 176 -1140
<< metal1 >>
rect -46 1072 46 1078
rect -46 1038 -34 1072
rect 34 1038 46 1072
rect -46 1032 46 1038
rect -102 988 -56 1000
rect -102 -988 -96 988
rect -62 -988 -56 988
rect -102 -1000 -56 -988
rect 56 988 102 1000
rect 56 -988 62 988
rect 96 -988 102 988
rect 56 -1000 102 -988
rect -46 -1038 46 -1032
rect -46 -1072 -34 -1038
rect 34 -1072 46 -1038
rect -46 -1078 46 -1072
rect -188 -1140 188 -1134
rect -188 -1174 -176 -1140
rect 176 -1174 188 -1140
rect -188 -1180 188 -1174
<< properties >>
string FIXED_BBOX -193 -1157 193 1157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
