magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -3143 -2970 3143 2970
<< pwell >>
rect -1883 -1710 1883 1710
<< nmoslvt >>
rect -1687 -1500 -887 1500
rect -829 -1500 -29 1500
rect 29 -1500 829 1500
rect 887 -1500 1687 1500
<< ndiff >>
rect -1745 1488 -1687 1500
rect -1745 -1488 -1733 1488
rect -1699 -1488 -1687 1488
rect -1745 -1500 -1687 -1488
rect -887 1488 -829 1500
rect -887 -1488 -875 1488
rect -841 -1488 -829 1488
rect -887 -1500 -829 -1488
rect -29 1488 29 1500
rect -29 -1488 -17 1488
rect 17 -1488 29 1488
rect -29 -1500 29 -1488
rect 829 1488 887 1500
rect 829 -1488 841 1488
rect 875 -1488 887 1488
rect 829 -1500 887 -1488
rect 1687 1488 1745 1500
rect 1687 -1488 1699 1488
rect 1733 -1488 1745 1488
rect 1687 -1500 1745 -1488
<< ndiffc >>
rect -1733 -1488 -1699 1488
rect -875 -1488 -841 1488
rect -17 -1488 17 1488
rect 841 -1488 875 1488
rect 1699 -1488 1733 1488
<< psubdiff >>
rect -1847 1640 -1751 1674
rect 1751 1640 1847 1674
rect -1847 1578 -1813 1640
rect 1813 1578 1847 1640
rect -1847 -1640 -1813 -1578
rect 1813 -1640 1847 -1578
rect -1847 -1674 -1751 -1640
rect 1751 -1674 1847 -1640
<< psubdiffcont >>
rect -1751 1640 1751 1674
rect -1847 -1578 -1813 1578
rect 1813 -1578 1847 1578
rect -1751 -1674 1751 -1640
<< poly >>
rect -1687 1572 -887 1588
rect -1687 1538 -1671 1572
rect -903 1538 -887 1572
rect -1687 1500 -887 1538
rect -829 1572 -29 1588
rect -829 1538 -813 1572
rect -45 1538 -29 1572
rect -829 1500 -29 1538
rect 29 1572 829 1588
rect 29 1538 45 1572
rect 813 1538 829 1572
rect 29 1500 829 1538
rect 887 1572 1687 1588
rect 887 1538 903 1572
rect 1671 1538 1687 1572
rect 887 1500 1687 1538
rect -1687 -1538 -887 -1500
rect -1687 -1572 -1671 -1538
rect -903 -1572 -887 -1538
rect -1687 -1588 -887 -1572
rect -829 -1538 -29 -1500
rect -829 -1572 -813 -1538
rect -45 -1572 -29 -1538
rect -829 -1588 -29 -1572
rect 29 -1538 829 -1500
rect 29 -1572 45 -1538
rect 813 -1572 829 -1538
rect 29 -1588 829 -1572
rect 887 -1538 1687 -1500
rect 887 -1572 903 -1538
rect 1671 -1572 1687 -1538
rect 887 -1588 1687 -1572
<< polycont >>
rect -1671 1538 -903 1572
rect -813 1538 -45 1572
rect 45 1538 813 1572
rect 903 1538 1671 1572
rect -1671 -1572 -903 -1538
rect -813 -1572 -45 -1538
rect 45 -1572 813 -1538
rect 903 -1572 1671 -1538
<< locali >>
rect -1847 1640 -1751 1674
rect 1751 1640 1847 1674
rect -1847 1578 -1813 1640
rect 1813 1578 1847 1640
rect -1687 1538 -1671 1572
rect -903 1538 -887 1572
rect -829 1538 -813 1572
rect -45 1538 -29 1572
rect 29 1538 45 1572
rect 813 1538 829 1572
rect 887 1538 903 1572
rect 1671 1538 1687 1572
rect -1733 1488 -1699 1504
rect -1733 -1504 -1699 -1488
rect -875 1488 -841 1504
rect -875 -1504 -841 -1488
rect -17 1488 17 1504
rect -17 -1504 17 -1488
rect 841 1488 875 1504
rect 841 -1504 875 -1488
rect 1699 1488 1733 1504
rect 1699 -1504 1733 -1488
rect -1687 -1572 -1671 -1538
rect -903 -1572 -887 -1538
rect -829 -1572 -813 -1538
rect -45 -1572 -29 -1538
rect 29 -1572 45 -1538
rect 813 -1572 829 -1538
rect 887 -1572 903 -1538
rect 1671 -1572 1687 -1538
rect -1847 -1674 -1813 -1578
rect 1813 -1674 1847 -1578
<< viali >>
rect -1671 1538 -903 1572
rect -813 1538 -45 1572
rect 45 1538 813 1572
rect 903 1538 1671 1572
rect -1733 -1488 -1699 1488
rect -875 -1488 -841 1488
rect -17 -1488 17 1488
rect 841 -1488 875 1488
rect 1699 -1488 1733 1488
rect -1671 -1572 -903 -1538
rect -813 -1572 -45 -1538
rect 45 -1572 813 -1538
rect 903 -1572 1671 -1538
rect -1813 -1674 -1751 -1640
rect -1751 -1674 1751 -1640
rect 1751 -1674 1813 -1640
<< metal1 >>
rect -1683 1572 -891 1578
rect -1683 1538 -1671 1572
rect -903 1538 -891 1572
rect -1683 1532 -891 1538
rect -825 1572 -33 1578
rect -825 1538 -813 1572
rect -45 1538 -33 1572
rect -825 1532 -33 1538
rect 33 1572 825 1578
rect 33 1538 45 1572
rect 813 1538 825 1572
rect 33 1532 825 1538
rect 891 1572 1683 1578
rect 891 1538 903 1572
rect 1671 1538 1683 1572
rect 891 1532 1683 1538
rect -1739 1488 -1693 1500
rect -1739 -1488 -1733 1488
rect -1699 -1488 -1693 1488
rect -1739 -1500 -1693 -1488
rect -881 1488 -835 1500
rect -881 -1488 -875 1488
rect -841 -1488 -835 1488
rect -881 -1500 -835 -1488
rect -23 1488 23 1500
rect -23 -1488 -17 1488
rect 17 -1488 23 1488
rect -23 -1500 23 -1488
rect 835 1488 881 1500
rect 835 -1488 841 1488
rect 875 -1488 881 1488
rect 835 -1500 881 -1488
rect 1693 1488 1739 1500
rect 1693 -1488 1699 1488
rect 1733 -1488 1739 1488
rect 1693 -1500 1739 -1488
rect -1683 -1538 -891 -1532
rect -1683 -1572 -1671 -1538
rect -903 -1572 -891 -1538
rect -1683 -1578 -891 -1572
rect -825 -1538 -33 -1532
rect -825 -1572 -813 -1538
rect -45 -1572 -33 -1538
rect -825 -1578 -33 -1572
rect 33 -1538 825 -1532
rect 33 -1572 45 -1538
rect 813 -1572 825 -1538
rect 33 -1578 825 -1572
rect 891 -1538 1683 -1532
rect 891 -1572 903 -1538
rect 1671 -1572 1683 -1538
rect 891 -1578 1683 -1572
rect -1825 -1640 1825 -1634
rect -1825 -1674 -1813 -1640
rect 1813 -1674 1825 -1640
rect -1825 -1680 1825 -1674
<< properties >>
string FIXED_BBOX -1830 -1657 1830 1657
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 15.0 l 4 m 1 nf 4 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
