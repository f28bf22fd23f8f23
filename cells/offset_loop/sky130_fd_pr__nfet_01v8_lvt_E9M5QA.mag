magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -2285 -2270 2285 2270
<< pwell >>
rect -1025 -1010 1025 1010
<< nmoslvt >>
rect -829 -800 -29 800
rect 29 -800 829 800
<< ndiff >>
rect -887 788 -829 800
rect -887 -788 -875 788
rect -841 -788 -829 788
rect -887 -800 -829 -788
rect -29 788 29 800
rect -29 -788 -17 788
rect 17 -788 29 788
rect -29 -800 29 -788
rect 829 788 887 800
rect 829 -788 841 788
rect 875 -788 887 788
rect 829 -800 887 -788
<< ndiffc >>
rect -875 -788 -841 788
rect -17 -788 17 788
rect 841 -788 875 788
<< psubdiff >>
rect -989 940 -893 974
rect 893 940 989 974
rect -989 878 -955 940
rect 955 878 989 940
rect -989 -940 -955 -878
rect 955 -940 989 -878
rect -989 -974 -893 -940
rect 893 -974 989 -940
<< psubdiffcont >>
rect -893 940 893 974
rect -989 -878 -955 878
rect 955 -878 989 878
rect -893 -974 893 -940
<< poly >>
rect -829 872 -29 888
rect -829 838 -813 872
rect -45 838 -29 872
rect -829 800 -29 838
rect 29 872 829 888
rect 29 838 45 872
rect 813 838 829 872
rect 29 800 829 838
rect -829 -838 -29 -800
rect -829 -872 -813 -838
rect -45 -872 -29 -838
rect -829 -888 -29 -872
rect 29 -838 829 -800
rect 29 -872 45 -838
rect 813 -872 829 -838
rect 29 -888 829 -872
<< polycont >>
rect -813 838 -45 872
rect 45 838 813 872
rect -813 -872 -45 -838
rect 45 -872 813 -838
<< locali >>
rect -989 940 -893 974
rect 893 940 989 974
rect -989 878 -955 940
rect 955 878 989 940
rect -829 838 -813 872
rect -45 838 -29 872
rect 29 838 45 872
rect 813 838 829 872
rect -875 788 -841 804
rect -875 -804 -841 -788
rect -17 788 17 804
rect -17 -804 17 -788
rect 841 788 875 804
rect 841 -804 875 -788
rect -829 -872 -813 -838
rect -45 -872 -29 -838
rect 29 -872 45 -838
rect 813 -872 829 -838
rect -989 -974 -955 -878
rect 955 -974 989 -878
<< viali >>
rect -813 838 -45 872
rect 45 838 813 872
rect -875 -788 -841 788
rect -17 -788 17 788
rect 841 -788 875 788
rect -813 -872 -45 -838
rect 45 -872 813 -838
rect -955 -974 -893 -940
rect -893 -974 893 -940
rect 893 -974 955 -940
<< metal1 >>
rect -825 872 -33 878
rect -825 838 -813 872
rect -45 838 -33 872
rect -825 832 -33 838
rect 33 872 825 878
rect 33 838 45 872
rect 813 838 825 872
rect 33 832 825 838
rect -881 788 -835 800
rect -881 -788 -875 788
rect -841 -788 -835 788
rect -881 -800 -835 -788
rect -23 788 23 800
rect -23 -788 -17 788
rect 17 -788 23 788
rect -23 -800 23 -788
rect 835 788 881 800
rect 835 -788 841 788
rect 875 -788 881 788
rect 835 -800 881 -788
rect -825 -838 -33 -832
rect -825 -872 -813 -838
rect -45 -872 -33 -838
rect -825 -878 -33 -872
rect 33 -838 825 -832
rect 33 -872 45 -838
rect 813 -872 825 -838
rect 33 -878 825 -872
rect -967 -940 967 -934
rect -967 -974 -955 -940
rect 955 -974 967 -940
rect -967 -980 967 -974
<< properties >>
string FIXED_BBOX -972 -957 972 957
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 8.0 l 4 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
