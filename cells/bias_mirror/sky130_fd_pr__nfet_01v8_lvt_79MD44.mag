magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -2285 -1970 2285 1970
<< pwell >>
rect -1025 -710 1025 710
<< nmoslvt >>
rect -829 -500 -29 500
rect 29 -500 829 500
<< ndiff >>
rect -887 488 -829 500
rect -887 -488 -875 488
rect -841 -488 -829 488
rect -887 -500 -829 -488
rect -29 488 29 500
rect -29 -488 -17 488
rect 17 -488 29 488
rect -29 -500 29 -488
rect 829 488 887 500
rect 829 -488 841 488
rect 875 -488 887 488
rect 829 -500 887 -488
<< ndiffc >>
rect -875 -488 -841 488
rect -17 -488 17 488
rect 841 -488 875 488
<< psubdiff >>
rect -989 640 -893 674
rect 893 640 989 674
rect -989 578 -955 640
rect 955 578 989 640
rect -989 -640 -955 -578
rect 955 -640 989 -578
rect -989 -674 -893 -640
rect 893 -674 989 -640
<< psubdiffcont >>
rect -893 640 893 674
rect -989 -578 -955 578
rect 955 -578 989 578
rect -893 -674 893 -640
<< poly >>
rect -829 572 -29 588
rect -829 538 -813 572
rect -45 538 -29 572
rect -829 500 -29 538
rect 29 572 829 588
rect 29 538 45 572
rect 813 538 829 572
rect 29 500 829 538
rect -829 -538 -29 -500
rect -829 -572 -813 -538
rect -45 -572 -29 -538
rect -829 -588 -29 -572
rect 29 -538 829 -500
rect 29 -572 45 -538
rect 813 -572 829 -538
rect 29 -588 829 -572
<< polycont >>
rect -813 538 -45 572
rect 45 538 813 572
rect -813 -572 -45 -538
rect 45 -572 813 -538
<< locali >>
rect -989 640 -893 674
rect 893 640 989 674
rect -989 578 -955 640
rect 955 578 989 640
rect -829 538 -813 572
rect -45 538 -29 572
rect 29 538 45 572
rect 813 538 829 572
rect -875 488 -841 504
rect -875 -504 -841 -488
rect -17 488 17 504
rect -17 -504 17 -488
rect 841 488 875 504
rect 841 -504 875 -488
rect -829 -572 -813 -538
rect -45 -572 -29 -538
rect 29 -572 45 -538
rect 813 -572 829 -538
rect -989 -674 -955 -578
rect 955 -674 989 -578
<< viali >>
rect -813 538 -45 572
rect 45 538 813 572
rect -875 -488 -841 488
rect -17 -488 17 488
rect 841 -488 875 488
rect -813 -572 -45 -538
rect 45 -572 813 -538
rect -955 -674 -893 -640
rect -893 -674 893 -640
rect 893 -674 955 -640
<< metal1 >>
rect -825 572 -33 578
rect -825 538 -813 572
rect -45 538 -33 572
rect -825 532 -33 538
rect 33 572 825 578
rect 33 538 45 572
rect 813 538 825 572
rect 33 532 825 538
rect -881 488 -835 500
rect -881 -488 -875 488
rect -841 -488 -835 488
rect -881 -500 -835 -488
rect -23 488 23 500
rect -23 -488 -17 488
rect 17 -488 23 488
rect -23 -500 23 -488
rect 835 488 881 500
rect 835 -488 841 488
rect 875 -488 881 488
rect 835 -500 881 -488
rect -825 -538 -33 -532
rect -825 -572 -813 -538
rect -45 -572 -33 -538
rect -825 -578 -33 -572
rect 33 -538 825 -532
rect 33 -572 45 -538
rect 813 -572 825 -538
rect 33 -578 825 -572
rect -967 -640 967 -634
rect -967 -674 -955 -640
rect 955 -674 967 -640
rect -967 -680 967 -674
<< properties >>
string FIXED_BBOX -972 -657 972 657
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 5.0 l 4 m 1 nf 2 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
