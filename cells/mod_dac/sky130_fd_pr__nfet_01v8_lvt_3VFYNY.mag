magic
tech sky130A
magscale 1 2
timestamp 1797409842
<< checkpaint >>
rect -1619 -2470 1619 2470
<< pwell >>
rect -359 -1210 359 1210
<< nmoslvt >>
rect -159 -1000 -129 1000
rect -63 -1000 -33 1000
rect 33 -1000 63 1000
rect 129 -1000 159 1000
<< ndiff >>
rect -221 988 -159 1000
rect -221 -988 -209 988
rect -175 -988 -159 988
rect -221 -1000 -159 -988
rect -129 988 -63 1000
rect -129 -988 -113 988
rect -79 -988 -63 988
rect -129 -1000 -63 -988
rect -33 988 33 1000
rect -33 -988 -17 988
rect 17 -988 33 988
rect -33 -1000 33 -988
rect 63 988 129 1000
rect 63 -988 79 988
rect 113 -988 129 988
rect 63 -1000 129 -988
rect 159 988 221 1000
rect 159 -988 175 988
rect 209 -988 221 988
rect 159 -1000 221 -988
<< ndiffc >>
rect -209 -988 -175 988
rect -113 -988 -79 988
rect -17 -988 17 988
rect 79 -988 113 988
rect 175 -988 209 988
<< psubdiff >>
rect -323 1140 -227 1174
rect 227 1140 323 1174
rect -323 1078 -289 1140
rect 289 1078 323 1140
rect -323 -1140 -289 -1078
rect 289 -1140 323 -1078
rect -323 -1174 -227 -1140
rect 227 -1174 323 -1140
<< psubdiffcont >>
rect -227 1140 227 1174
rect -323 -1078 -289 1078
rect 289 -1078 323 1078
rect -227 -1174 227 -1140
<< poly >>
rect -81 1072 -15 1088
rect -81 1038 -65 1072
rect -31 1038 -15 1072
rect -159 1000 -129 1026
rect -81 1022 -15 1038
rect 111 1072 177 1088
rect 111 1038 127 1072
rect 161 1038 177 1072
rect -63 1000 -33 1022
rect 33 1000 63 1026
rect 111 1022 177 1038
rect 129 1000 159 1022
rect -159 -1022 -129 -1000
rect -177 -1038 -111 -1022
rect -63 -1026 -33 -1000
rect 33 -1022 63 -1000
rect -177 -1072 -161 -1038
rect -127 -1072 -111 -1038
rect -177 -1088 -111 -1072
rect 15 -1038 81 -1022
rect 129 -1026 159 -1000
rect 15 -1072 31 -1038
rect 65 -1072 81 -1038
rect 15 -1088 81 -1072
<< polycont >>
rect -65 1038 -31 1072
rect 127 1038 161 1072
rect -161 -1072 -127 -1038
rect 31 -1072 65 -1038
<< locali >>
rect -323 1140 -227 1174
rect 227 1140 323 1174
rect -323 1078 -289 1140
rect 289 1078 323 1140
rect -81 1038 -65 1072
rect -31 1038 -15 1072
rect 111 1038 127 1072
rect 161 1038 177 1072
rect -209 988 -175 1004
rect -209 -1004 -175 -988
rect -113 988 -79 1004
rect -113 -1004 -79 -988
rect -17 988 17 1004
rect -17 -1004 17 -988
rect 79 988 113 1004
rect 79 -1004 113 -988
rect 175 988 209 1004
rect 175 -1004 209 -988
rect -177 -1072 -161 -1038
rect -127 -1072 -111 -1038
rect 15 -1072 31 -1038
rect 65 -1072 81 -1038
rect -323 -1174 -289 -1078
rect 289 -1174 323 -1078
<< viali >>
rect -65 1038 -31 1072
rect 127 1038 161 1072
rect -209 -988 -175 988
rect -113 -988 -79 988
rect -17 -988 17 988
rect 79 -988 113 988
rect 175 -988 209 988
rect -161 -1072 -127 -1038
rect 31 -1072 65 -1038
rect -289 -1174 -227 -1140
rect -227 -1174 227 -1140
rect 227 -1174 289 -1140
<< metal1 >>
rect -77 1072 -19 1078
rect -77 1038 -65 1072
rect -31 1038 -19 1072
rect -77 1032 -19 1038
rect 115 1072 173 1078
rect 115 1038 127 1072
rect 161 1038 173 1072
rect 115 1032 173 1038
rect -215 988 -169 1000
rect -215 -988 -209 988
rect -175 -988 -169 988
rect -215 -1000 -169 -988
rect -119 988 -73 1000
rect -119 -988 -113 988
rect -79 -988 -73 988
rect -119 -1000 -73 -988
rect -23 988 23 1000
rect -23 -988 -17 988
rect 17 -988 23 988
rect -23 -1000 23 -988
rect 73 988 119 1000
rect 73 -988 79 988
rect 113 -988 119 988
rect 73 -1000 119 -988
rect 169 988 215 1000
rect 169 -988 175 988
rect 209 -988 215 988
rect 169 -1000 215 -988
rect -173 -1038 -115 -1032
rect -173 -1072 -161 -1038
rect -127 -1072 -115 -1038
rect -173 -1078 -115 -1072
rect 19 -1038 77 -1032
rect 19 -1072 31 -1038
rect 65 -1072 77 -1038
rect 19 -1078 77 -1072
rect -301 -1140 301 -1134
rect -301 -1174 -289 -1140
rect 289 -1174 301 -1140
rect -301 -1180 301 -1174
<< properties >>
string FIXED_BBOX -306 -1157 306 1157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 10.0 l 0.15 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
