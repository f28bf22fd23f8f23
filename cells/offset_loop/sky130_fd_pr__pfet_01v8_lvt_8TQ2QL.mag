magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1856 -2279 1856 2279
<< nwell >>
rect -596 -1019 596 1019
<< pmoslvt >>
rect -400 -800 400 800
<< pdiff >>
rect -458 788 -400 800
rect -458 -788 -446 788
rect -412 -788 -400 788
rect -458 -800 -400 -788
rect 400 788 458 800
rect 400 -788 412 788
rect 446 -788 458 788
rect 400 -800 458 -788
<< pdiffc >>
rect -446 -788 -412 788
rect 412 -788 446 788
<< nsubdiff >>
rect -560 949 -464 983
rect 464 949 560 983
rect -560 887 -526 949
rect 526 887 560 949
rect -560 -949 -526 -887
rect 526 -949 560 -887
rect -560 -983 -464 -949
rect 464 -983 560 -949
<< nsubdiffcont >>
rect -464 949 464 983
rect -560 -887 -526 887
rect 526 -887 560 887
rect -464 -983 464 -949
<< poly >>
rect -400 881 400 897
rect -400 847 -384 881
rect 384 847 400 881
rect -400 800 400 847
rect -400 -847 400 -800
rect -400 -881 -384 -847
rect 384 -881 400 -847
rect -400 -897 400 -881
<< polycont >>
rect -384 847 384 881
rect -384 -881 384 -847
<< locali >>
rect -560 887 -526 983
rect 526 887 560 983
rect -400 847 -384 881
rect 384 847 400 881
rect -446 788 -412 804
rect -446 -804 -412 -788
rect 412 788 446 804
rect 412 -804 446 -788
rect -400 -881 -384 -847
rect 384 -881 400 -847
rect -560 -949 -526 -887
rect 526 -949 560 -887
rect -560 -983 -464 -949
rect 464 -983 560 -949
<< viali >>
rect -526 949 -464 983
rect -464 949 464 983
rect 464 949 526 983
rect -384 847 384 881
rect -446 -788 -412 788
rect 412 -788 446 788
rect -384 -881 384 -847
<< metal1 >>
rect -538 983 538 989
rect -538 949 -526 983
rect 526 949 538 983
rect -538 943 538 949
rect -396 881 396 887
rect -396 847 -384 881
rect 384 847 396 881
rect -396 841 396 847
rect -452 788 -406 800
rect -452 -788 -446 788
rect -412 -788 -406 788
rect -452 -800 -406 -788
rect 406 788 452 800
rect 406 -788 412 788
rect 446 -788 452 788
rect 406 -800 452 -788
rect -396 -847 396 -841
rect -396 -881 -384 -847
rect 384 -881 396 -847
rect -396 -887 396 -881
<< properties >>
string FIXED_BBOX -543 -966 543 966
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 8.0 l 4 m 1 nf 1 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
