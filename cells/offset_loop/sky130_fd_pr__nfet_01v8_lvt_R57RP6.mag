magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1481 -2470 1481 2470
<< pwell >>
rect -221 -1210 221 1210
<< nmoslvt >>
rect -25 -1000 25 1000
<< ndiff >>
rect -83 988 -25 1000
rect -83 -988 -71 988
rect -37 -988 -25 988
rect -83 -1000 -25 -988
rect 25 988 83 1000
rect 25 -988 37 988
rect 71 -988 83 988
rect 25 -1000 83 -988
<< ndiffc >>
rect -71 -988 -37 988
rect 37 -988 71 988
<< psubdiff >>
rect -185 1140 -89 1174
rect 89 1140 185 1174
rect -185 1078 -151 1140
rect 151 1078 185 1140
rect -185 -1140 -151 -1078
rect 151 -1140 185 -1078
rect -185 -1174 -89 -1140
rect 89 -1174 185 -1140
<< psubdiffcont >>
rect -89 1140 89 1174
rect -185 -1078 -151 1078
rect 151 -1078 185 1078
rect -89 -1174 89 -1140
<< poly >>
rect -33 1072 33 1088
rect -33 1038 -17 1072
rect 17 1038 33 1072
rect -33 1022 33 1038
rect -25 1000 25 1022
rect -25 -1022 25 -1000
rect -33 -1038 33 -1022
rect -33 -1072 -17 -1038
rect 17 -1072 33 -1038
rect -33 -1088 33 -1072
<< polycont >>
rect -17 1038 17 1072
rect -17 -1072 17 -1038
<< locali >>
rect -185 1140 -89 1174
rect 89 1140 185 1174
rect -185 1078 -151 1140
rect 151 1078 185 1140
rect -33 1038 -17 1072
rect 17 1038 33 1072
rect -71 988 -37 1004
rect -71 -1004 -37 -988
rect 37 988 71 1004
rect 37 -1004 71 -988
rect -33 -1072 -17 -1038
rect 17 -1072 33 -1038
rect -185 -1174 -151 -1078
rect 151 -1174 185 -1078
<< viali >>
rect -17 1038 17 1072
rect -71 -988 -37 988
rect 37 -988 71 988
rect -17 -1072 17 -1038
rect -151 -1174 -89 -1140
rect -89 -1174 89 -1140
rect 89 -1174 151 -1140
<< metal1 >>
rect -29 1072 29 1078
rect -29 1038 -17 1072
rect 17 1038 29 1072
rect -29 1032 29 1038
rect -77 988 -31 1000
rect -77 -988 -71 988
rect -37 -988 -31 988
rect -77 -1000 -31 -988
rect 31 988 77 1000
rect 31 -988 37 988
rect 71 -988 77 988
rect 31 -1000 77 -988
rect -29 -1038 29 -1032
rect -29 -1072 -17 -1038
rect 17 -1072 29 -1038
rect -29 -1078 29 -1072
rect -163 -1140 163 -1134
rect -163 -1174 -151 -1140
rect 151 -1174 163 -1140
rect -163 -1180 163 -1174
<< properties >>
string FIXED_BBOX -168 -1157 168 1157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.25 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
