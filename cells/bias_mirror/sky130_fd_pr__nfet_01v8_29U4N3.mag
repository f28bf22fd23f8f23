magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1506 -1570 1506 1570
<< pwell >>
rect -246 -310 246 310
<< nmos >>
rect -50 -100 50 100
<< ndiff >>
rect -108 88 -50 100
rect -108 -88 -96 88
rect -62 -88 -50 88
rect -108 -100 -50 -88
rect 50 88 108 100
rect 50 -88 62 88
rect 96 -88 108 88
rect 50 -100 108 -88
<< ndiffc >>
rect -96 -88 -62 88
rect 62 -88 96 88
<< psubdiff >>
rect -210 240 -114 274
rect 114 240 210 274
rect -210 178 -176 240
rect 176 178 210 240
rect -210 -240 -176 -178
rect 176 -240 210 -178
rect -210 -274 -114 -240
rect 114 -274 210 -240
<< psubdiffcont >>
rect -114 240 114 274
rect -210 -178 -176 178
rect 176 -178 210 178
rect -114 -274 114 -240
<< poly >>
rect -50 172 50 188
rect -50 138 -34 172
rect 34 138 50 172
rect -50 100 50 138
rect -50 -138 50 -100
rect -50 -172 -34 -138
rect 34 -172 50 -138
rect -50 -188 50 -172
<< polycont >>
rect -34 138 34 172
rect -34 -172 34 -138
<< locali >>
rect -210 240 -114 274
rect 114 240 210 274
rect -210 178 -176 240
rect 176 178 210 240
rect -50 138 -34 172
rect 34 138 50 172
rect -96 88 -62 104
rect -96 -104 -62 -88
rect 62 88 96 104
rect 62 -104 96 -88
rect -50 -172 -34 -138
rect 34 -172 50 -138
rect -210 -274 -176 -178
rect 176 -274 210 -178
<< viali >>
rect -34 138 34 172
rect -96 -88 -62 88
rect 62 -88 96 88
rect -34 -172 34 -138
rect -176 -274 -114 -240
rect -114 -274 114 -240
rect 114 -274 176 -240
<< metal1 >>
rect -46 172 46 178
rect -46 138 -34 172
rect 34 138 46 172
rect -46 132 46 138
rect -102 88 -56 100
rect -102 -88 -96 88
rect -62 -88 -56 88
rect -102 -100 -56 -88
rect 56 88 102 100
rect 56 -88 62 88
rect 96 -88 102 88
rect 56 -100 102 -88
rect -46 -138 46 -132
rect -46 -172 -34 -138
rect 34 -172 46 -138
rect -46 -178 46 -172
rect -188 -240 188 -234
rect -188 -274 -176 -240
rect 176 -274 188 -240
rect -188 -280 188 -274
<< properties >>
string FIXED_BBOX -193 -257 193 257
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 1.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
