magic
tech sky130A
magscale 1 2
timestamp 1797409429
<< checkpaint >>
rect -1054 2070 6390 3722
rect -2195 -1054 6390 2070
rect -2195 -2070 2195 -1054
<< dnwell >>
rect 286 286 5050 2382
<< nwell >>
rect 206 2176 5130 2462
rect 206 492 492 2176
rect 4844 492 5130 2176
rect 206 206 5130 492
<< nsubdiff >>
rect 289 2336 5047 2379
rect 289 332 332 2336
rect 366 2259 4970 2302
rect 366 409 409 2259
rect 4927 409 4970 2259
rect 366 366 4970 409
rect 5004 332 5047 2336
rect 289 289 5047 332
<< nsubdiffcont >>
rect 332 2302 5004 2336
rect 332 366 366 2302
rect 4970 366 5004 2302
rect 332 332 5004 366
<< locali >>
rect 309 2336 5027 2359
rect 309 332 332 2336
rect 366 2279 4970 2302
rect 366 389 389 2279
rect 4947 389 4970 2279
rect 366 366 4970 389
rect 5004 332 5027 2336
rect 309 309 5027 332
<< viali >>
rect 332 2302 5004 2336
rect 332 366 366 2302
rect 4970 366 5004 2302
rect 332 332 5004 366
<< metal1 >>
rect 309 2336 5027 2359
rect 309 332 332 2336
rect 366 2279 4970 2302
rect 366 389 389 2279
rect 704 1962 2324 2008
rect 3072 1962 4596 2008
rect 704 698 750 1962
rect 877 1736 929 1742
rect 877 1678 929 1684
rect 1069 1736 1121 1742
rect 1069 1678 1121 1684
rect 1261 1736 1313 1742
rect 1261 1678 1313 1684
rect 1453 1736 1505 1742
rect 1453 1678 1505 1684
rect 1645 1736 1697 1742
rect 1645 1678 1697 1684
rect 1837 1736 1889 1742
rect 1837 1678 1889 1684
rect 2029 1736 2081 1742
rect 2029 1678 2081 1684
rect 2221 1736 2273 1742
rect 2221 1678 2273 1684
rect 3027 1736 3079 1742
rect 3027 1678 3079 1684
rect 3219 1736 3271 1742
rect 3219 1678 3271 1684
rect 3411 1736 3463 1742
rect 3411 1678 3463 1684
rect 3603 1736 3655 1742
rect 3603 1678 3655 1684
rect 3795 1736 3847 1742
rect 3795 1678 3847 1684
rect 3987 1736 4039 1742
rect 3987 1678 4039 1684
rect 4179 1736 4231 1742
rect 4179 1678 4231 1684
rect 4371 1736 4423 1742
rect 4371 1678 4423 1684
rect 877 1636 929 1642
rect 877 1578 929 1584
rect 1069 1636 1121 1642
rect 1069 1578 1121 1584
rect 1261 1636 1313 1642
rect 1261 1578 1313 1584
rect 1453 1636 1505 1642
rect 1453 1578 1505 1584
rect 1645 1636 1697 1642
rect 1645 1578 1697 1584
rect 1837 1636 1889 1642
rect 1837 1578 1889 1584
rect 2029 1636 2081 1642
rect 2029 1578 2081 1584
rect 2221 1636 2273 1642
rect 2221 1578 2273 1584
rect 3027 1636 3079 1642
rect 3027 1578 3079 1584
rect 3219 1636 3271 1642
rect 3219 1578 3271 1584
rect 3411 1636 3463 1642
rect 3411 1578 3463 1584
rect 3603 1636 3655 1642
rect 3603 1578 3655 1584
rect 3795 1636 3847 1642
rect 3795 1578 3847 1584
rect 3987 1636 4039 1642
rect 3987 1578 4039 1584
rect 4179 1636 4231 1642
rect 4179 1578 4231 1584
rect 4371 1636 4423 1642
rect 4371 1578 4423 1584
rect 877 1536 929 1542
rect 877 1478 929 1484
rect 1069 1536 1121 1542
rect 1069 1478 1121 1484
rect 1261 1536 1313 1542
rect 1261 1478 1313 1484
rect 1453 1536 1505 1542
rect 1453 1478 1505 1484
rect 1645 1536 1697 1542
rect 1645 1478 1697 1484
rect 1837 1536 1889 1542
rect 1837 1478 1889 1484
rect 2029 1536 2081 1542
rect 2029 1478 2081 1484
rect 2221 1536 2273 1542
rect 2221 1478 2273 1484
rect 3027 1536 3079 1542
rect 3027 1478 3079 1484
rect 3219 1536 3271 1542
rect 3219 1478 3271 1484
rect 3411 1536 3463 1542
rect 3411 1478 3463 1484
rect 3603 1536 3655 1542
rect 3603 1478 3655 1484
rect 3795 1536 3847 1542
rect 3795 1478 3847 1484
rect 3987 1536 4039 1542
rect 3987 1478 4039 1484
rect 4179 1536 4231 1542
rect 4179 1478 4231 1484
rect 4371 1536 4423 1542
rect 4371 1478 4423 1484
rect 781 1176 833 1182
rect 781 1118 833 1124
rect 973 1176 1025 1182
rect 973 1118 1025 1124
rect 1165 1176 1217 1182
rect 1165 1118 1217 1124
rect 1357 1176 1409 1182
rect 1357 1118 1409 1124
rect 1549 1176 1601 1182
rect 1549 1118 1601 1124
rect 1741 1176 1793 1182
rect 1741 1118 1793 1124
rect 1933 1176 1985 1182
rect 1933 1118 1985 1124
rect 2125 1176 2177 1182
rect 2125 1118 2177 1124
rect 2317 1176 2369 1182
rect 2317 1118 2369 1124
rect 2931 1176 2983 1182
rect 2931 1118 2983 1124
rect 3123 1176 3175 1182
rect 3123 1118 3175 1124
rect 3315 1176 3367 1182
rect 3315 1118 3367 1124
rect 3507 1176 3559 1182
rect 3507 1118 3559 1124
rect 3699 1176 3751 1182
rect 3699 1118 3751 1124
rect 3891 1176 3943 1182
rect 3891 1118 3943 1124
rect 4083 1176 4135 1182
rect 4083 1118 4135 1124
rect 4275 1176 4327 1182
rect 4275 1118 4327 1124
rect 4467 1176 4519 1182
rect 4467 1118 4519 1124
rect 781 1076 833 1082
rect 781 1018 833 1024
rect 973 1076 1025 1082
rect 973 1018 1025 1024
rect 1165 1076 1217 1082
rect 1165 1018 1217 1024
rect 1357 1076 1409 1082
rect 1357 1018 1409 1024
rect 1549 1076 1601 1082
rect 1549 1018 1601 1024
rect 1741 1076 1793 1082
rect 1741 1018 1793 1024
rect 1933 1076 1985 1082
rect 1933 1018 1985 1024
rect 2125 1076 2177 1082
rect 2125 1018 2177 1024
rect 2317 1076 2369 1082
rect 2317 1018 2369 1024
rect 2931 1076 2983 1082
rect 2931 1018 2983 1024
rect 3123 1076 3175 1082
rect 3123 1018 3175 1024
rect 3315 1076 3367 1082
rect 3315 1018 3367 1024
rect 3507 1076 3559 1082
rect 3507 1018 3559 1024
rect 3699 1076 3751 1082
rect 3699 1018 3751 1024
rect 3891 1076 3943 1082
rect 3891 1018 3943 1024
rect 4083 1076 4135 1082
rect 4083 1018 4135 1024
rect 4275 1076 4327 1082
rect 4275 1018 4327 1024
rect 4467 1076 4519 1082
rect 4467 1018 4519 1024
rect 781 976 833 982
rect 781 918 833 924
rect 973 976 1025 982
rect 973 918 1025 924
rect 1165 976 1217 982
rect 1165 918 1217 924
rect 1357 976 1409 982
rect 1357 918 1409 924
rect 1549 976 1601 982
rect 1549 918 1601 924
rect 1741 976 1793 982
rect 1741 918 1793 924
rect 1933 976 1985 982
rect 1933 918 1985 924
rect 2125 976 2177 982
rect 2125 918 2177 924
rect 2317 976 2369 982
rect 2317 918 2369 924
rect 2931 976 2983 982
rect 2931 918 2983 924
rect 3123 976 3175 982
rect 3123 918 3175 924
rect 3315 976 3367 982
rect 3315 918 3367 924
rect 3507 976 3559 982
rect 3507 918 3559 924
rect 3699 976 3751 982
rect 3699 918 3751 924
rect 3891 976 3943 982
rect 3891 918 3943 924
rect 4083 976 4135 982
rect 4083 918 4135 924
rect 4275 976 4327 982
rect 4275 918 4327 924
rect 4467 976 4519 982
rect 4467 918 4519 924
rect 4550 698 4596 1962
rect 704 652 2228 698
rect 2976 652 4596 698
rect 786 599 838 605
rect 786 541 838 547
rect 2312 599 2364 605
rect 2312 541 2364 547
rect 2936 599 2988 605
rect 2936 541 2988 547
rect 4462 599 4514 605
rect 4462 541 4514 547
rect 4947 389 4970 2279
rect 366 366 4970 389
rect 5004 332 5027 2336
rect 309 309 5027 332
<< via1 >>
rect 877 1684 929 1736
rect 1069 1684 1121 1736
rect 1261 1684 1313 1736
rect 1453 1684 1505 1736
rect 1645 1684 1697 1736
rect 1837 1684 1889 1736
rect 2029 1684 2081 1736
rect 2221 1684 2273 1736
rect 3027 1684 3079 1736
rect 3219 1684 3271 1736
rect 3411 1684 3463 1736
rect 3603 1684 3655 1736
rect 3795 1684 3847 1736
rect 3987 1684 4039 1736
rect 4179 1684 4231 1736
rect 4371 1684 4423 1736
rect 877 1584 929 1636
rect 1069 1584 1121 1636
rect 1261 1584 1313 1636
rect 1453 1584 1505 1636
rect 1645 1584 1697 1636
rect 1837 1584 1889 1636
rect 2029 1584 2081 1636
rect 2221 1584 2273 1636
rect 3027 1584 3079 1636
rect 3219 1584 3271 1636
rect 3411 1584 3463 1636
rect 3603 1584 3655 1636
rect 3795 1584 3847 1636
rect 3987 1584 4039 1636
rect 4179 1584 4231 1636
rect 4371 1584 4423 1636
rect 877 1484 929 1536
rect 1069 1484 1121 1536
rect 1261 1484 1313 1536
rect 1453 1484 1505 1536
rect 1645 1484 1697 1536
rect 1837 1484 1889 1536
rect 2029 1484 2081 1536
rect 2221 1484 2273 1536
rect 3027 1484 3079 1536
rect 3219 1484 3271 1536
rect 3411 1484 3463 1536
rect 3603 1484 3655 1536
rect 3795 1484 3847 1536
rect 3987 1484 4039 1536
rect 4179 1484 4231 1536
rect 4371 1484 4423 1536
rect 781 1124 833 1176
rect 973 1124 1025 1176
rect 1165 1124 1217 1176
rect 1357 1124 1409 1176
rect 1549 1124 1601 1176
rect 1741 1124 1793 1176
rect 1933 1124 1985 1176
rect 2125 1124 2177 1176
rect 2317 1124 2369 1176
rect 2931 1124 2983 1176
rect 3123 1124 3175 1176
rect 3315 1124 3367 1176
rect 3507 1124 3559 1176
rect 3699 1124 3751 1176
rect 3891 1124 3943 1176
rect 4083 1124 4135 1176
rect 4275 1124 4327 1176
rect 4467 1124 4519 1176
rect 781 1024 833 1076
rect 973 1024 1025 1076
rect 1165 1024 1217 1076
rect 1357 1024 1409 1076
rect 1549 1024 1601 1076
rect 1741 1024 1793 1076
rect 1933 1024 1985 1076
rect 2125 1024 2177 1076
rect 2317 1024 2369 1076
rect 2931 1024 2983 1076
rect 3123 1024 3175 1076
rect 3315 1024 3367 1076
rect 3507 1024 3559 1076
rect 3699 1024 3751 1076
rect 3891 1024 3943 1076
rect 4083 1024 4135 1076
rect 4275 1024 4327 1076
rect 4467 1024 4519 1076
rect 781 924 833 976
rect 973 924 1025 976
rect 1165 924 1217 976
rect 1357 924 1409 976
rect 1549 924 1601 976
rect 1741 924 1793 976
rect 1933 924 1985 976
rect 2125 924 2177 976
rect 2317 924 2369 976
rect 2931 924 2983 976
rect 3123 924 3175 976
rect 3315 924 3367 976
rect 3507 924 3559 976
rect 3699 924 3751 976
rect 3891 924 3943 976
rect 4083 924 4135 976
rect 4275 924 4327 976
rect 4467 924 4519 976
rect 786 547 838 599
rect 2312 547 2364 599
rect 2936 547 2988 599
rect 4462 547 4514 599
<< metal2 >>
rect 780 1736 2370 1810
rect 780 1684 877 1736
rect 929 1684 1069 1736
rect 1121 1684 1261 1736
rect 1313 1684 1453 1736
rect 1505 1684 1645 1736
rect 1697 1684 1837 1736
rect 1889 1684 2029 1736
rect 2081 1684 2221 1736
rect 2273 1684 2370 1736
rect 780 1636 2370 1684
rect 780 1584 877 1636
rect 929 1584 1069 1636
rect 1121 1584 1261 1636
rect 1313 1584 1453 1636
rect 1505 1584 1645 1636
rect 1697 1584 1837 1636
rect 1889 1584 2029 1636
rect 2081 1584 2221 1636
rect 2273 1584 2370 1636
rect 780 1536 2370 1584
rect 780 1484 877 1536
rect 929 1484 1069 1536
rect 1121 1484 1261 1536
rect 1313 1484 1453 1536
rect 1505 1484 1645 1536
rect 1697 1484 1837 1536
rect 1889 1484 2029 1536
rect 2081 1484 2221 1536
rect 2273 1484 2370 1536
rect 780 1410 2370 1484
rect 2930 1736 4520 1810
rect 2930 1684 3027 1736
rect 3079 1684 3219 1736
rect 3271 1684 3411 1736
rect 3463 1684 3603 1736
rect 3655 1684 3795 1736
rect 3847 1684 3987 1736
rect 4039 1684 4179 1736
rect 4231 1684 4371 1736
rect 4423 1684 4520 1736
rect 2930 1636 4520 1684
rect 2930 1584 3027 1636
rect 3079 1584 3219 1636
rect 3271 1584 3411 1636
rect 3463 1584 3603 1636
rect 3655 1584 3795 1636
rect 3847 1584 3987 1636
rect 4039 1584 4179 1636
rect 4231 1584 4371 1636
rect 4423 1584 4520 1636
rect 2930 1536 4520 1584
rect 2930 1484 3027 1536
rect 3079 1484 3219 1536
rect 3271 1484 3411 1536
rect 3463 1484 3603 1536
rect 3655 1484 3795 1536
rect 3847 1484 3987 1536
rect 4039 1484 4179 1536
rect 4231 1484 4371 1536
rect 4423 1484 4520 1536
rect 2930 1410 4520 1484
rect 780 1176 4520 1250
rect 780 1124 781 1176
rect 833 1124 973 1176
rect 1025 1124 1165 1176
rect 1217 1124 1357 1176
rect 1409 1124 1549 1176
rect 1601 1124 1741 1176
rect 1793 1124 1933 1176
rect 1985 1124 2125 1176
rect 2177 1124 2317 1176
rect 2369 1124 2931 1176
rect 2983 1124 3123 1176
rect 3175 1124 3315 1176
rect 3367 1124 3507 1176
rect 3559 1124 3699 1176
rect 3751 1124 3891 1176
rect 3943 1124 4083 1176
rect 4135 1124 4275 1176
rect 4327 1124 4467 1176
rect 4519 1124 4520 1176
rect 780 1076 4520 1124
rect 780 1024 781 1076
rect 833 1024 973 1076
rect 1025 1024 1165 1076
rect 1217 1024 1357 1076
rect 1409 1024 1549 1076
rect 1601 1024 1741 1076
rect 1793 1024 1933 1076
rect 1985 1024 2125 1076
rect 2177 1024 2317 1076
rect 2369 1024 2931 1076
rect 2983 1024 3123 1076
rect 3175 1024 3315 1076
rect 3367 1024 3507 1076
rect 3559 1024 3699 1076
rect 3751 1024 3891 1076
rect 3943 1024 4083 1076
rect 4135 1024 4275 1076
rect 4327 1024 4467 1076
rect 4519 1024 4520 1076
rect 780 976 4520 1024
rect 780 924 781 976
rect 833 924 973 976
rect 1025 924 1165 976
rect 1217 924 1357 976
rect 1409 924 1549 976
rect 1601 924 1741 976
rect 1793 924 1933 976
rect 1985 924 2125 976
rect 2177 924 2317 976
rect 2369 924 2931 976
rect 2983 924 3123 976
rect 3175 924 3315 976
rect 3367 924 3507 976
rect 3559 924 3699 976
rect 3751 924 3891 976
rect 3943 924 4083 976
rect 4135 924 4275 976
rect 4327 924 4467 976
rect 4519 924 4520 976
rect 780 850 4520 924
rect 780 599 844 850
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 2306 599 2370 850
rect 2306 547 2312 599
rect 2364 547 2370 599
rect 2306 541 2370 547
rect 2930 599 2994 850
rect 2930 547 2936 599
rect 2988 547 2994 599
rect 2930 541 2994 547
rect 4456 599 4520 850
rect 4456 547 4462 599
rect 4514 547 4520 599
rect 4456 541 4520 547
use sky130_fd_pr__nfet_01v8_lvt_P8CUMT  M1
timestamp 1797409429
transform 1 0 1575 0 1 1330
box -935 -810 935 810
use sky130_fd_pr__nfet_01v8_lvt_P8CUMT  M2
timestamp 1797409429
transform 1 0 3725 0 1 1330
box -935 -810 935 810
<< labels >>
rlabel metal1 309 309 389 389 0 vdd_ring
rlabel metal1 704 652 750 2008 0 inp
port 1 nsew signal bidirectional
rlabel metal1 4550 652 4596 2008 0 inn
port 2 nsew signal bidirectional
rlabel metal2 2930 1410 4520 1810 0 outp
port 3 nsew signal bidirectional
rlabel metal2 780 1410 2370 1810 0 outn
port 4 nsew signal bidirectional
rlabel metal2 780 850 4520 1250 0 s
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5336 2668
<< end >>
