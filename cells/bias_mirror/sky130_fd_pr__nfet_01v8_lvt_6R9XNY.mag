magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1619 -2170 1619 2170
<< pwell >>
rect -359 -910 359 910
<< nmoslvt >>
rect -159 -700 -129 700
rect -63 -700 -33 700
rect 33 -700 63 700
rect 129 -700 159 700
<< ndiff >>
rect -221 688 -159 700
rect -221 -688 -209 688
rect -175 -688 -159 688
rect -221 -700 -159 -688
rect -129 688 -63 700
rect -129 -688 -113 688
rect -79 -688 -63 688
rect -129 -700 -63 -688
rect -33 688 33 700
rect -33 -688 -17 688
rect 17 -688 33 688
rect -33 -700 33 -688
rect 63 688 129 700
rect 63 -688 79 688
rect 113 -688 129 688
rect 63 -700 129 -688
rect 159 688 221 700
rect 159 -688 175 688
rect 209 -688 221 688
rect 159 -700 221 -688
<< ndiffc >>
rect -209 -688 -175 688
rect -113 -688 -79 688
rect -17 -688 17 688
rect 79 -688 113 688
rect 175 -688 209 688
<< psubdiff >>
rect -323 840 -227 874
rect 227 840 323 874
rect -323 778 -289 840
rect 289 778 323 840
rect -323 -840 -289 -778
rect 289 -840 323 -778
rect -323 -874 -227 -840
rect 227 -874 323 -840
<< psubdiffcont >>
rect -227 840 227 874
rect -323 -778 -289 778
rect 289 -778 323 778
rect -227 -874 227 -840
<< poly >>
rect -81 772 -15 788
rect -81 738 -65 772
rect -31 738 -15 772
rect -159 700 -129 726
rect -81 722 -15 738
rect 111 772 177 788
rect 111 738 127 772
rect 161 738 177 772
rect -63 700 -33 722
rect 33 700 63 726
rect 111 722 177 738
rect 129 700 159 722
rect -159 -722 -129 -700
rect -177 -738 -111 -722
rect -63 -726 -33 -700
rect 33 -722 63 -700
rect -177 -772 -161 -738
rect -127 -772 -111 -738
rect -177 -788 -111 -772
rect 15 -738 81 -722
rect 129 -726 159 -700
rect 15 -772 31 -738
rect 65 -772 81 -738
rect 15 -788 81 -772
<< polycont >>
rect -65 738 -31 772
rect 127 738 161 772
rect -161 -772 -127 -738
rect 31 -772 65 -738
<< locali >>
rect -323 778 -289 874
rect 289 778 323 874
rect -81 738 -65 772
rect -31 738 -15 772
rect 111 738 127 772
rect 161 738 177 772
rect -209 688 -175 704
rect -209 -704 -175 -688
rect -113 688 -79 704
rect -113 -704 -79 -688
rect -17 688 17 704
rect -17 -704 17 -688
rect 79 688 113 704
rect 79 -704 113 -688
rect 175 688 209 704
rect 175 -704 209 -688
rect -177 -772 -161 -738
rect -127 -772 -111 -738
rect 15 -772 31 -738
rect 65 -772 81 -738
rect -323 -840 -289 -778
rect 289 -840 323 -778
rect -323 -874 -227 -840
rect 227 -874 323 -840
<< viali >>
rect -289 840 -227 874
rect -227 840 227 874
rect 227 840 289 874
rect -65 738 -31 772
rect 127 738 161 772
rect -209 -688 -175 688
rect -113 -688 -79 688
rect -17 -688 17 688
rect 79 -688 113 688
rect 175 -688 209 688
rect -161 -772 -127 -738
rect 31 -772 65 -738
<< metal1 >>
rect -301 874 301 880
rect -301 840 -289 874
rect 289 840 301 874
rect -301 834 301 840
rect -77 772 -19 778
rect -77 738 -65 772
rect -31 738 -19 772
rect -77 732 -19 738
rect 115 772 173 778
rect 115 738 127 772
rect 161 738 173 772
rect 115 732 173 738
rect -215 688 -169 700
rect -215 -688 -209 688
rect -175 -688 -169 688
rect -215 -700 -169 -688
rect -119 688 -73 700
rect -119 -688 -113 688
rect -79 -688 -73 688
rect -119 -700 -73 -688
rect -23 688 23 700
rect -23 -688 -17 688
rect 17 -688 23 688
rect -23 -700 23 -688
rect 73 688 119 700
rect 73 -688 79 688
rect 113 -688 119 688
rect 73 -700 119 -688
rect 169 688 215 700
rect 169 -688 175 688
rect 209 -688 215 688
rect 169 -700 215 -688
rect -173 -738 -115 -732
rect -173 -772 -161 -738
rect -127 -772 -115 -738
rect -173 -778 -115 -772
rect 19 -738 77 -732
rect 19 -772 31 -738
rect 65 -772 77 -738
rect 19 -778 77 -772
<< properties >>
string FIXED_BBOX -306 -857 306 857
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 7.0 l 0.15 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 100
<< end >>
