magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -1535 -3470 1535 3470
<< pwell >>
rect -275 -2210 275 2210
<< nmoslvt >>
rect -79 -2000 -29 2000
rect 29 -2000 79 2000
<< ndiff >>
rect -137 1988 -79 2000
rect -137 -1988 -125 1988
rect -91 -1988 -79 1988
rect -137 -2000 -79 -1988
rect -29 1988 29 2000
rect -29 -1988 -17 1988
rect 17 -1988 29 1988
rect -29 -2000 29 -1988
rect 79 1988 137 2000
rect 79 -1988 91 1988
rect 125 -1988 137 1988
rect 79 -2000 137 -1988
<< ndiffc >>
rect -125 -1988 -91 1988
rect -17 -1988 17 1988
rect 91 -1988 125 1988
<< psubdiff >>
rect -239 2140 -143 2174
rect 143 2140 239 2174
rect -239 2078 -205 2140
rect 205 2078 239 2140
rect -239 -2140 -205 -2078
rect 205 -2140 239 -2078
rect -239 -2174 -143 -2140
rect 143 -2174 239 -2140
<< psubdiffcont >>
rect -143 2140 143 2174
rect -239 -2078 -205 2078
rect 205 -2078 239 2078
rect -143 -2174 143 -2140
<< poly >>
rect 21 2072 87 2088
rect 21 2038 37 2072
rect 71 2038 87 2072
rect -79 2000 -29 2026
rect 21 2022 87 2038
rect 29 2000 79 2022
rect -79 -2022 -29 -2000
rect -87 -2038 -21 -2022
rect 29 -2026 79 -2000
rect -87 -2072 -71 -2038
rect -37 -2072 -21 -2038
rect -87 -2088 -21 -2072
<< polycont >>
rect 37 2038 71 2072
rect -71 -2072 -37 -2038
<< locali >>
rect -239 2140 -143 2174
rect 143 2140 239 2174
rect -239 2078 -205 2140
rect 205 2078 239 2140
rect 21 2038 37 2072
rect 71 2038 87 2072
rect -125 1988 -91 2004
rect -125 -2004 -91 -1988
rect -17 1988 17 2004
rect -17 -2004 17 -1988
rect 91 1988 125 2004
rect 91 -2004 125 -1988
rect -87 -2072 -71 -2038
rect -37 -2072 -21 -2038
rect -239 -2174 -205 -2078
rect 205 -2174 239 -2078
<< viali >>
rect 37 2038 71 2072
rect -125 -1988 -91 1988
rect -17 -1988 17 1988
rect 91 -1988 125 1988
rect -71 -2072 -37 -2038
rect -205 -2174 -143 -2140
rect -143 -2174 143 -2140
rect 143 -2174 205 -2140
<< metal1 >>
rect 25 2072 83 2078
rect 25 2038 37 2072
rect 71 2038 83 2072
rect 25 2032 83 2038
rect -131 1988 -85 2000
rect -131 -1988 -125 1988
rect -91 -1988 -85 1988
rect -131 -2000 -85 -1988
rect -23 1988 23 2000
rect -23 -1988 -17 1988
rect 17 -1988 23 1988
rect -23 -2000 23 -1988
rect 85 1988 131 2000
rect 85 -1988 91 1988
rect 125 -1988 131 1988
rect 85 -2000 131 -1988
rect -83 -2038 -25 -2032
rect -83 -2072 -71 -2038
rect -37 -2072 -25 -2038
rect -83 -2078 -25 -2072
rect -217 -2140 217 -2134
rect -217 -2174 -205 -2140
rect 205 -2174 217 -2140
rect -217 -2180 217 -2174
<< properties >>
string FIXED_BBOX -222 -2157 222 2157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 20.0 l 0.25 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
