magic
tech sky130A
magscale 1 2
timestamp 1797473394
<< checkpaint >>
rect 702 3170 3422 3176
rect -1054 1770 5194 3170
rect -1811 -1054 5194 1770
rect -1811 -1060 3422 -1054
rect -1811 -1770 1811 -1060
<< dnwell >>
rect 286 286 3854 1830
<< nwell >>
rect 1962 1910 2162 1916
rect 206 1624 3934 1910
rect 206 492 492 1624
rect 1962 492 2162 1624
rect 3648 492 3934 1624
rect 206 206 3934 492
rect 1962 200 2162 206
<< nsubdiff >>
rect 289 1784 3851 1827
rect 289 332 332 1784
rect 366 1707 3774 1750
rect 366 409 409 1707
rect 3731 409 3774 1707
rect 366 366 3774 409
rect 3808 332 3851 1784
rect 289 289 3851 332
<< nsubdiffcont >>
rect 332 1750 3808 1784
rect 332 366 366 1750
rect 3774 366 3808 1750
rect 332 332 3808 366
<< locali >>
rect 309 1784 3831 1807
rect 309 332 332 1784
rect 366 1727 3774 1750
rect 366 389 389 1727
rect 3751 389 3774 1727
rect 366 366 3774 389
rect 3808 332 3831 1784
rect 309 309 3831 332
<< viali >>
rect 332 1750 3808 1784
rect 332 366 366 1750
rect 3774 366 3808 1750
rect 332 332 3808 366
<< metal1 >>
rect 309 1793 3831 1807
rect 309 1784 1165 1793
rect 1217 1784 2907 1793
rect 2959 1784 3831 1793
rect 309 332 332 1784
rect 366 1741 1165 1750
rect 1217 1741 2907 1750
rect 2959 1741 3774 1750
rect 366 1727 3774 1741
rect 366 389 389 1727
rect 704 1362 1556 1408
rect 2664 1362 3420 1408
rect 704 698 750 1362
rect 877 1296 929 1302
rect 877 1238 929 1244
rect 1069 1296 1121 1302
rect 1069 1238 1121 1244
rect 1261 1296 1313 1302
rect 1261 1238 1313 1244
rect 1453 1296 1505 1302
rect 1453 1238 1505 1244
rect 2619 1296 2671 1302
rect 2619 1238 2671 1244
rect 2811 1296 2863 1302
rect 2811 1238 2863 1244
rect 3003 1296 3055 1302
rect 3003 1238 3055 1244
rect 3195 1296 3247 1302
rect 3195 1238 3247 1244
rect 781 816 833 822
rect 781 758 833 764
rect 973 816 1025 822
rect 973 758 1025 764
rect 1165 816 1217 822
rect 1165 758 1217 764
rect 1357 816 1409 822
rect 1357 758 1409 764
rect 1549 816 1601 822
rect 1549 758 1601 764
rect 2523 816 2575 822
rect 2523 758 2575 764
rect 2715 816 2767 822
rect 2715 758 2767 764
rect 2907 816 2959 822
rect 2907 758 2959 764
rect 3099 816 3151 822
rect 3099 758 3151 764
rect 3291 816 3343 822
rect 3291 758 3343 764
rect 3374 698 3420 1362
rect 704 652 1460 698
rect 2568 652 3420 698
rect 786 599 838 605
rect 786 541 838 547
rect 1544 599 1596 605
rect 1544 541 1596 547
rect 2528 599 2580 605
rect 2528 541 2580 547
rect 3286 599 3338 605
rect 3286 541 3338 547
rect 3751 389 3774 1727
rect 366 366 3774 389
rect 3808 332 3831 1784
rect 309 309 3831 332
<< via1 >>
rect 1165 1784 1217 1793
rect 2907 1784 2959 1793
rect 1165 1750 1217 1784
rect 2907 1750 2959 1784
rect 1165 1741 1217 1750
rect 2907 1741 2959 1750
rect 877 1244 929 1296
rect 1069 1244 1121 1296
rect 1261 1244 1313 1296
rect 1453 1244 1505 1296
rect 2619 1244 2671 1296
rect 2811 1244 2863 1296
rect 3003 1244 3055 1296
rect 3195 1244 3247 1296
rect 781 764 833 816
rect 973 764 1025 816
rect 1165 764 1217 816
rect 1357 764 1409 816
rect 1549 764 1601 816
rect 2523 764 2575 816
rect 2715 764 2767 816
rect 2907 764 2959 816
rect 3099 764 3151 816
rect 3291 764 3343 816
rect 786 547 838 599
rect 1544 547 1596 599
rect 2528 547 2580 599
rect 3286 547 3338 599
<< metal2 >>
rect 1159 1793 1223 1799
rect 1159 1741 1165 1793
rect 1217 1741 1223 1793
rect 1159 1302 1223 1741
rect 2901 1793 2965 1799
rect 2901 1741 2907 1793
rect 2959 1741 2965 1793
rect 2901 1302 2965 1741
rect 780 1296 1602 1302
rect 780 1244 877 1296
rect 929 1244 1069 1296
rect 1121 1244 1261 1296
rect 1313 1244 1453 1296
rect 1505 1244 1602 1296
rect 780 1238 1602 1244
rect 2522 1296 3344 1302
rect 2522 1244 2619 1296
rect 2671 1244 2811 1296
rect 2863 1244 3003 1296
rect 3055 1244 3195 1296
rect 3247 1244 3344 1296
rect 2522 1238 3344 1244
rect 780 816 1602 822
rect 780 764 781 816
rect 833 764 973 816
rect 1025 764 1165 816
rect 1217 764 1357 816
rect 1409 764 1549 816
rect 1601 764 1602 816
rect 780 758 1602 764
rect 780 599 844 758
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 1538 599 1602 758
rect 1538 547 1544 599
rect 1596 547 1602 599
rect 1538 541 1602 547
rect 2522 816 3344 822
rect 2522 764 2523 816
rect 2575 764 2715 816
rect 2767 764 2907 816
rect 2959 764 3099 816
rect 3151 764 3291 816
rect 3343 764 3344 816
rect 2522 758 3344 764
rect 2522 599 2586 758
rect 2522 547 2528 599
rect 2580 547 2586 599
rect 2522 541 2586 547
rect 3280 599 3344 758
rect 3280 547 3286 599
rect 3338 547 3344 599
rect 3280 541 3344 547
use sky130_fd_pr__nfet_01v8_lvt_57KZNY  M3
timestamp 1797473394
transform 1 0 1191 0 1 1030
box -551 -510 551 510
use sky130_fd_pr__nfet_01v8_lvt_57KZNY  M4
timestamp 1797473394
transform 1 0 2933 0 1 1030
box -551 -510 551 510
<< labels >>
rlabel metal1 704 652 750 1408 0 g3
port 3 nsew signal bidirectional
rlabel metal1 3374 652 3420 1408 0 g4
port 4 nsew signal bidirectional
rlabel metal2 2522 758 3344 822 0 outp
port 1 nsew signal bidirectional
rlabel metal2 780 758 1602 822 0 outn
port 2 nsew signal bidirectional
rlabel metal1 309 1727 3774 1807 0 vdd
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 4140 2116
<< end >>
