magic
tech sky130A
magscale 1 2
timestamp 1797410308
<< checkpaint >>
rect 702 3262 3422 3268
rect -1054 1820 5194 3262
rect -1811 -1054 5194 1820
rect -1811 -1060 3422 -1054
rect -1811 -1820 1811 -1060
<< dnwell >>
rect 286 286 3854 1922
<< nwell >>
rect 1962 2002 2162 2008
rect 206 1716 3934 2002
rect 206 492 492 1716
rect 1962 492 2162 1716
rect 3648 492 3934 1716
rect 206 206 3934 492
rect 1962 200 2162 206
<< nsubdiff >>
rect 289 1876 3851 1919
rect 289 332 332 1876
rect 366 1799 3774 1842
rect 366 409 409 1799
rect 3731 409 3774 1799
rect 366 366 3774 409
rect 3808 332 3851 1876
rect 289 289 3851 332
<< nsubdiffcont >>
rect 332 1842 3808 1876
rect 332 366 366 1842
rect 3774 366 3808 1842
rect 332 332 3808 366
<< locali >>
rect 309 1876 3831 1899
rect 309 332 332 1876
rect 366 1819 3774 1842
rect 366 389 389 1819
rect 3751 389 3774 1819
rect 366 366 3774 389
rect 3808 332 3831 1876
rect 309 309 3831 332
<< viali >>
rect 332 1842 3808 1876
rect 332 366 366 1842
rect 3774 366 3808 1842
rect 332 332 3808 366
<< metal1 >>
rect 309 1885 3831 1899
rect 309 1876 1165 1885
rect 1217 1876 2907 1885
rect 2959 1876 3831 1885
rect 309 332 332 1876
rect 366 1833 1165 1842
rect 1217 1833 2907 1842
rect 2959 1833 3774 1842
rect 366 1819 3774 1833
rect 366 389 389 1819
rect 704 1462 1556 1508
rect 2664 1462 3420 1508
rect 704 698 750 1462
rect 877 1346 929 1352
rect 877 1288 929 1294
rect 1069 1346 1121 1352
rect 1069 1288 1121 1294
rect 1261 1346 1313 1352
rect 1261 1288 1313 1294
rect 1453 1346 1505 1352
rect 1453 1288 1505 1294
rect 2619 1346 2671 1352
rect 2619 1288 2671 1294
rect 2811 1346 2863 1352
rect 2811 1288 2863 1294
rect 3003 1346 3055 1352
rect 3003 1288 3055 1294
rect 3195 1346 3247 1352
rect 3195 1288 3247 1294
rect 781 866 833 872
rect 781 808 833 814
rect 973 866 1025 872
rect 973 808 1025 814
rect 1165 866 1217 872
rect 1165 808 1217 814
rect 1357 866 1409 872
rect 1357 808 1409 814
rect 1549 866 1601 872
rect 1549 808 1601 814
rect 2523 866 2575 872
rect 2523 808 2575 814
rect 2715 866 2767 872
rect 2715 808 2767 814
rect 2907 866 2959 872
rect 2907 808 2959 814
rect 3099 866 3151 872
rect 3099 808 3151 814
rect 3291 866 3343 872
rect 3291 808 3343 814
rect 3374 698 3420 1462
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
rect 3751 389 3774 1819
rect 366 366 3774 389
rect 3808 332 3831 1876
rect 309 309 3831 332
<< via1 >>
rect 1165 1876 1217 1885
rect 2907 1876 2959 1885
rect 1165 1842 1217 1876
rect 2907 1842 2959 1876
rect 1165 1833 1217 1842
rect 2907 1833 2959 1842
rect 877 1294 929 1346
rect 1069 1294 1121 1346
rect 1261 1294 1313 1346
rect 1453 1294 1505 1346
rect 2619 1294 2671 1346
rect 2811 1294 2863 1346
rect 3003 1294 3055 1346
rect 3195 1294 3247 1346
rect 781 814 833 866
rect 973 814 1025 866
rect 1165 814 1217 866
rect 1357 814 1409 866
rect 1549 814 1601 866
rect 2523 814 2575 866
rect 2715 814 2767 866
rect 2907 814 2959 866
rect 3099 814 3151 866
rect 3291 814 3343 866
rect 786 547 838 599
rect 1544 547 1596 599
rect 2528 547 2580 599
rect 3286 547 3338 599
<< metal2 >>
rect 1159 1885 1223 1891
rect 1159 1833 1165 1885
rect 1217 1833 1223 1885
rect 1159 1352 1223 1833
rect 2901 1885 2965 1891
rect 2901 1833 2907 1885
rect 2959 1833 2965 1885
rect 2901 1352 2965 1833
rect 780 1346 1602 1352
rect 780 1294 877 1346
rect 929 1294 1069 1346
rect 1121 1294 1261 1346
rect 1313 1294 1453 1346
rect 1505 1294 1602 1346
rect 780 1288 1602 1294
rect 2522 1346 3344 1352
rect 2522 1294 2619 1346
rect 2671 1294 2811 1346
rect 2863 1294 3003 1346
rect 3055 1294 3195 1346
rect 3247 1294 3344 1346
rect 2522 1288 3344 1294
rect 780 866 1602 872
rect 780 814 781 866
rect 833 814 973 866
rect 1025 814 1165 866
rect 1217 814 1357 866
rect 1409 814 1549 866
rect 1601 814 1602 866
rect 780 808 1602 814
rect 780 599 844 808
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 1538 599 1602 808
rect 1538 547 1544 599
rect 1596 547 1602 599
rect 1538 541 1602 547
rect 2522 866 3344 872
rect 2522 814 2523 866
rect 2575 814 2715 866
rect 2767 814 2907 866
rect 2959 814 3099 866
rect 3151 814 3291 866
rect 3343 814 3344 866
rect 2522 808 3344 814
rect 2522 599 2586 808
rect 2522 547 2528 599
rect 2580 547 2586 599
rect 2522 541 2586 547
rect 3280 599 3344 808
rect 3280 547 3286 599
rect 3338 547 3344 599
rect 3280 541 3344 547
use sky130_fd_pr__nfet_01v8_lvt_68CYSW  M3
timestamp 1797410308
transform 1 0 1191 0 1 1080
box -551 -560 551 560
use sky130_fd_pr__nfet_01v8_lvt_68CYSW  M4
timestamp 1797410308
transform 1 0 2933 0 1 1080
box -551 -560 551 560
<< labels >>
rlabel metal1 704 652 750 1508 0 g3
port 3 nsew signal bidirectional
rlabel metal1 3374 652 3420 1508 0 g4
port 4 nsew signal bidirectional
rlabel metal2 2522 808 3344 872 0 outp
port 1 nsew signal bidirectional
rlabel metal2 780 808 1602 872 0 outn
port 2 nsew signal bidirectional
rlabel metal1 309 1819 3774 1899 0 vdd
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 4140 2208
<< end >>
