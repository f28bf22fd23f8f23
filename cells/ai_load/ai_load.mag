magic
tech sky130A
magscale 1 2
timestamp 1797922475
<< checkpaint >>
rect 1854 3262 4574 3268
rect -1054 1820 7494 3262
rect -2387 -1054 7494 1820
rect -2387 -1060 4574 -1054
rect -2387 -1820 2387 -1060
<< dnwell >>
rect 286 286 6154 1922
<< nwell >>
rect 3114 2002 3314 2008
rect 206 1716 6234 2002
rect 206 492 492 1716
rect 3114 492 3314 1716
rect 5948 492 6234 1716
rect 206 206 6234 492
rect 3114 200 3314 206
<< nsubdiff >>
rect 289 1876 6151 1919
rect 289 332 332 1876
rect 366 1799 6074 1842
rect 366 409 409 1799
rect 6031 409 6074 1799
rect 366 366 6074 409
rect 6108 332 6151 1876
rect 289 289 6151 332
<< nsubdiffcont >>
rect 332 1842 6108 1876
rect 332 366 366 1842
rect 6074 366 6108 1842
rect 332 332 6108 366
<< locali >>
rect 309 1876 6131 1899
rect 309 332 332 1876
rect 366 1819 6074 1842
rect 366 389 389 1819
rect 6051 389 6074 1819
rect 366 366 6074 389
rect 6108 332 6131 1876
rect 309 309 6131 332
<< viali >>
rect 332 1842 6108 1876
rect 332 366 366 1842
rect 6074 366 6108 1842
rect 332 332 6108 366
<< metal1 >>
rect 309 1885 6131 1899
rect 309 1876 1741 1885
rect 1793 1876 4635 1885
rect 4687 1876 6131 1885
rect 309 332 332 1876
rect 366 1833 1741 1842
rect 1793 1833 4635 1842
rect 4687 1833 6074 1842
rect 366 1819 6074 1833
rect 366 389 389 1819
rect 704 1462 2708 1508
rect 3816 1462 5724 1508
rect 704 698 750 1462
rect 877 1346 929 1352
rect 877 1288 929 1294
rect 1069 1346 1121 1352
rect 1069 1288 1121 1294
rect 1261 1346 1313 1352
rect 1261 1288 1313 1294
rect 1453 1346 1505 1352
rect 1453 1288 1505 1294
rect 1645 1346 1697 1352
rect 1645 1288 1697 1294
rect 1837 1346 1889 1352
rect 1837 1288 1889 1294
rect 2029 1346 2081 1352
rect 2029 1288 2081 1294
rect 2221 1346 2273 1352
rect 2221 1288 2273 1294
rect 2413 1346 2465 1352
rect 2413 1288 2465 1294
rect 2605 1346 2657 1352
rect 2605 1288 2657 1294
rect 3771 1346 3823 1352
rect 3771 1288 3823 1294
rect 3963 1346 4015 1352
rect 3963 1288 4015 1294
rect 4155 1346 4207 1352
rect 4155 1288 4207 1294
rect 4347 1346 4399 1352
rect 4347 1288 4399 1294
rect 4539 1346 4591 1352
rect 4539 1288 4591 1294
rect 4731 1346 4783 1352
rect 4731 1288 4783 1294
rect 4923 1346 4975 1352
rect 4923 1288 4975 1294
rect 5115 1346 5167 1352
rect 5115 1288 5167 1294
rect 5307 1346 5359 1352
rect 5307 1288 5359 1294
rect 5499 1346 5551 1352
rect 5499 1288 5551 1294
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
rect 1741 866 1793 872
rect 1741 808 1793 814
rect 1933 866 1985 872
rect 1933 808 1985 814
rect 2125 866 2177 872
rect 2125 808 2177 814
rect 2317 866 2369 872
rect 2317 808 2369 814
rect 2509 866 2561 872
rect 2509 808 2561 814
rect 2701 866 2753 872
rect 2701 808 2753 814
rect 3675 866 3727 872
rect 3675 808 3727 814
rect 3867 866 3919 872
rect 3867 808 3919 814
rect 4059 866 4111 872
rect 4059 808 4111 814
rect 4251 866 4303 872
rect 4251 808 4303 814
rect 4443 866 4495 872
rect 4443 808 4495 814
rect 4635 866 4687 872
rect 4635 808 4687 814
rect 4827 866 4879 872
rect 4827 808 4879 814
rect 5019 866 5071 872
rect 5019 808 5071 814
rect 5211 866 5263 872
rect 5211 808 5263 814
rect 5403 866 5455 872
rect 5403 808 5455 814
rect 5595 866 5647 872
rect 5595 808 5647 814
rect 5678 698 5724 1462
rect 704 652 2612 698
rect 3720 652 5724 698
rect 786 599 838 605
rect 786 541 838 547
rect 2696 599 2748 605
rect 2696 541 2748 547
rect 3680 599 3732 605
rect 3680 541 3732 547
rect 5590 599 5642 605
rect 5590 541 5642 547
rect 6051 389 6074 1819
rect 366 366 6074 389
rect 6108 332 6131 1876
rect 309 309 6131 332
<< via1 >>
rect 1741 1876 1793 1885
rect 4635 1876 4687 1885
rect 1741 1842 1793 1876
rect 4635 1842 4687 1876
rect 1741 1833 1793 1842
rect 4635 1833 4687 1842
rect 877 1294 929 1346
rect 1069 1294 1121 1346
rect 1261 1294 1313 1346
rect 1453 1294 1505 1346
rect 1645 1294 1697 1346
rect 1837 1294 1889 1346
rect 2029 1294 2081 1346
rect 2221 1294 2273 1346
rect 2413 1294 2465 1346
rect 2605 1294 2657 1346
rect 3771 1294 3823 1346
rect 3963 1294 4015 1346
rect 4155 1294 4207 1346
rect 4347 1294 4399 1346
rect 4539 1294 4591 1346
rect 4731 1294 4783 1346
rect 4923 1294 4975 1346
rect 5115 1294 5167 1346
rect 5307 1294 5359 1346
rect 5499 1294 5551 1346
rect 781 814 833 866
rect 973 814 1025 866
rect 1165 814 1217 866
rect 1357 814 1409 866
rect 1549 814 1601 866
rect 1741 814 1793 866
rect 1933 814 1985 866
rect 2125 814 2177 866
rect 2317 814 2369 866
rect 2509 814 2561 866
rect 2701 814 2753 866
rect 3675 814 3727 866
rect 3867 814 3919 866
rect 4059 814 4111 866
rect 4251 814 4303 866
rect 4443 814 4495 866
rect 4635 814 4687 866
rect 4827 814 4879 866
rect 5019 814 5071 866
rect 5211 814 5263 866
rect 5403 814 5455 866
rect 5595 814 5647 866
rect 786 547 838 599
rect 2696 547 2748 599
rect 3680 547 3732 599
rect 5590 547 5642 599
<< metal2 >>
rect 1735 1885 1799 1891
rect 1735 1833 1741 1885
rect 1793 1833 1799 1885
rect 1735 1352 1799 1833
rect 4629 1885 4693 1891
rect 4629 1833 4635 1885
rect 4687 1833 4693 1885
rect 4629 1352 4693 1833
rect 780 1346 2754 1352
rect 780 1294 877 1346
rect 929 1294 1069 1346
rect 1121 1294 1261 1346
rect 1313 1294 1453 1346
rect 1505 1294 1645 1346
rect 1697 1294 1837 1346
rect 1889 1294 2029 1346
rect 2081 1294 2221 1346
rect 2273 1294 2413 1346
rect 2465 1294 2605 1346
rect 2657 1294 2754 1346
rect 780 1288 2754 1294
rect 3674 1346 5648 1352
rect 3674 1294 3771 1346
rect 3823 1294 3963 1346
rect 4015 1294 4155 1346
rect 4207 1294 4347 1346
rect 4399 1294 4539 1346
rect 4591 1294 4731 1346
rect 4783 1294 4923 1346
rect 4975 1294 5115 1346
rect 5167 1294 5307 1346
rect 5359 1294 5499 1346
rect 5551 1294 5648 1346
rect 3674 1288 5648 1294
rect 780 866 2754 872
rect 780 814 781 866
rect 833 814 973 866
rect 1025 814 1165 866
rect 1217 814 1357 866
rect 1409 814 1549 866
rect 1601 814 1741 866
rect 1793 814 1933 866
rect 1985 814 2125 866
rect 2177 814 2317 866
rect 2369 814 2509 866
rect 2561 814 2701 866
rect 2753 814 2754 866
rect 780 808 2754 814
rect 780 599 844 808
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 2690 599 2754 808
rect 2690 547 2696 599
rect 2748 547 2754 599
rect 2690 541 2754 547
rect 3674 866 5648 872
rect 3674 814 3675 866
rect 3727 814 3867 866
rect 3919 814 4059 866
rect 4111 814 4251 866
rect 4303 814 4443 866
rect 4495 814 4635 866
rect 4687 814 4827 866
rect 4879 814 5019 866
rect 5071 814 5211 866
rect 5263 814 5403 866
rect 5455 814 5595 866
rect 5647 814 5648 866
rect 3674 808 5648 814
rect 3674 599 3738 808
rect 3674 547 3680 599
rect 3732 547 3738 599
rect 3674 541 3738 547
rect 5584 599 5648 808
rect 5584 547 5590 599
rect 5642 547 5648 599
rect 5584 541 5648 547
use sky130_fd_pr__nfet_01v8_lvt_8FK9TY  M3
timestamp 1797922475
transform 1 0 1767 0 1 1080
box -1127 -560 1127 560
use sky130_fd_pr__nfet_01v8_lvt_8FK9TY  M4
timestamp 1797922475
transform 1 0 4661 0 1 1080
box -1127 -560 1127 560
<< labels >>
rlabel metal1 704 652 750 1508 0 g3
port 3 nsew signal bidirectional
rlabel metal1 5678 652 5724 1508 0 g4
port 4 nsew signal bidirectional
rlabel metal2 3674 808 5648 872 0 outp
port 1 nsew signal bidirectional
rlabel metal2 780 808 2754 872 0 outn
port 2 nsew signal bidirectional
rlabel metal1 309 1819 6074 1899 0 vdd
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 6440 2208
<< end >>
