magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -2256 -1521 2256 1521
<< nwell >>
rect -996 -261 996 261
<< pmos >>
rect -800 -42 800 42
<< pdiff >>
rect -858 30 -800 42
rect -858 -30 -846 30
rect -812 -30 -800 30
rect -858 -42 -800 -30
rect 800 30 858 42
rect 800 -30 812 30
rect 846 -30 858 30
rect 800 -42 858 -30
<< pdiffc >>
rect -846 -30 -812 30
rect 812 -30 846 30
<< nsubdiff >>
rect -960 191 -864 225
rect 864 191 960 225
rect -960 129 -926 191
rect 926 129 960 191
rect -960 -191 -926 -129
rect 926 -191 960 -129
rect -960 -225 -864 -191
rect 864 -225 960 -191
<< nsubdiffcont >>
rect -864 191 864 225
rect -960 -129 -926 129
rect 926 -129 960 129
rect -864 -225 864 -191
<< poly >>
rect -800 123 800 139
rect -800 89 -784 123
rect 784 89 800 123
rect -800 42 800 89
rect -800 -89 800 -42
rect -800 -123 -784 -89
rect 784 -123 800 -89
rect -800 -139 800 -123
<< polycont >>
rect -784 89 784 123
rect -784 -123 784 -89
<< locali >>
rect -960 129 -926 225
rect 926 129 960 225
rect -800 89 -784 123
rect 784 89 800 123
rect -846 30 -812 46
rect -846 -46 -812 -30
rect 812 30 846 46
rect 812 -46 846 -30
rect -800 -123 -784 -89
rect 784 -123 800 -89
rect -960 -191 -926 -129
rect 926 -191 960 -129
rect -960 -225 -864 -191
rect 864 -225 960 -191
<< viali >>
rect -926 191 -864 225
rect -864 191 864 225
rect 864 191 926 225
rect -784 89 784 123
rect -846 -30 -812 30
rect 812 -30 846 30
rect -784 -123 784 -89
<< metal1 >>
rect -938 225 938 231
rect -938 191 -926 225
rect 926 191 938 225
rect -938 185 938 191
rect -796 123 796 129
rect -796 89 -784 123
rect 784 89 796 123
rect -796 83 796 89
rect -852 30 -806 42
rect -852 -30 -846 30
rect -812 -30 -806 30
rect -852 -42 -806 -30
rect 806 30 852 42
rect 806 -30 812 30
rect 846 -30 852 30
rect 806 -42 852 -30
rect -796 -89 796 -83
rect -796 -123 -784 -89
rect 784 -123 796 -89
rect -796 -129 796 -123
<< properties >>
string FIXED_BBOX -943 -208 943 208
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.42 l 8 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
