magic
tech sky130A
magscale 1 2
timestamp 1797890151
<< checkpaint >>
rect -1054 2220 6390 4090
rect -2195 -1054 6390 2220
rect -2195 -2220 2195 -1054
<< dnwell >>
rect 286 286 5050 2750
<< nwell >>
rect 206 2544 5130 2830
rect 206 492 492 2544
rect 4844 492 5130 2544
rect 206 206 5130 492
<< nsubdiff >>
rect 289 2704 5047 2747
rect 289 332 332 2704
rect 366 2627 4970 2670
rect 366 409 409 2627
rect 4927 409 4970 2627
rect 366 366 4970 409
rect 5004 332 5047 2704
rect 289 289 5047 332
<< nsubdiffcont >>
rect 332 2670 5004 2704
rect 332 366 366 2670
rect 4970 366 5004 2670
rect 332 332 5004 366
<< poly >>
rect 822 2302 2328 2318
rect 822 2268 838 2302
rect 872 2268 934 2302
rect 968 2268 1030 2302
rect 1064 2268 1126 2302
rect 1160 2268 1222 2302
rect 1256 2268 1318 2302
rect 1352 2268 1414 2302
rect 1448 2268 1510 2302
rect 1544 2268 1606 2302
rect 1640 2268 1702 2302
rect 1736 2268 1798 2302
rect 1832 2268 1894 2302
rect 1928 2268 1990 2302
rect 2024 2268 2086 2302
rect 2120 2268 2182 2302
rect 2216 2268 2278 2302
rect 2312 2268 2328 2302
rect 822 2252 2328 2268
rect 2972 2302 4478 2318
rect 2972 2268 2988 2302
rect 3022 2268 3084 2302
rect 3118 2268 3180 2302
rect 3214 2268 3276 2302
rect 3310 2268 3372 2302
rect 3406 2268 3468 2302
rect 3502 2268 3564 2302
rect 3598 2268 3660 2302
rect 3694 2268 3756 2302
rect 3790 2268 3852 2302
rect 3886 2268 3948 2302
rect 3982 2268 4044 2302
rect 4078 2268 4140 2302
rect 4174 2268 4236 2302
rect 4270 2268 4332 2302
rect 4366 2268 4428 2302
rect 4462 2268 4478 2302
rect 2972 2252 4478 2268
rect 822 692 2328 708
rect 822 658 838 692
rect 872 658 934 692
rect 968 658 1030 692
rect 1064 658 1126 692
rect 1160 658 1222 692
rect 1256 658 1318 692
rect 1352 658 1414 692
rect 1448 658 1510 692
rect 1544 658 1606 692
rect 1640 658 1702 692
rect 1736 658 1798 692
rect 1832 658 1894 692
rect 1928 658 1990 692
rect 2024 658 2086 692
rect 2120 658 2182 692
rect 2216 658 2278 692
rect 2312 658 2328 692
rect 822 642 2328 658
rect 2972 692 4478 708
rect 2972 658 2988 692
rect 3022 658 3084 692
rect 3118 658 3180 692
rect 3214 658 3276 692
rect 3310 658 3372 692
rect 3406 658 3468 692
rect 3502 658 3564 692
rect 3598 658 3660 692
rect 3694 658 3756 692
rect 3790 658 3852 692
rect 3886 658 3948 692
rect 3982 658 4044 692
rect 4078 658 4140 692
rect 4174 658 4236 692
rect 4270 658 4332 692
rect 4366 658 4428 692
rect 4462 658 4478 692
rect 2972 642 4478 658
<< polycont >>
rect 838 2268 872 2302
rect 934 2268 968 2302
rect 1030 2268 1064 2302
rect 1126 2268 1160 2302
rect 1222 2268 1256 2302
rect 1318 2268 1352 2302
rect 1414 2268 1448 2302
rect 1510 2268 1544 2302
rect 1606 2268 1640 2302
rect 1702 2268 1736 2302
rect 1798 2268 1832 2302
rect 1894 2268 1928 2302
rect 1990 2268 2024 2302
rect 2086 2268 2120 2302
rect 2182 2268 2216 2302
rect 2278 2268 2312 2302
rect 2988 2268 3022 2302
rect 3084 2268 3118 2302
rect 3180 2268 3214 2302
rect 3276 2268 3310 2302
rect 3372 2268 3406 2302
rect 3468 2268 3502 2302
rect 3564 2268 3598 2302
rect 3660 2268 3694 2302
rect 3756 2268 3790 2302
rect 3852 2268 3886 2302
rect 3948 2268 3982 2302
rect 4044 2268 4078 2302
rect 4140 2268 4174 2302
rect 4236 2268 4270 2302
rect 4332 2268 4366 2302
rect 4428 2268 4462 2302
rect 838 658 872 692
rect 934 658 968 692
rect 1030 658 1064 692
rect 1126 658 1160 692
rect 1222 658 1256 692
rect 1318 658 1352 692
rect 1414 658 1448 692
rect 1510 658 1544 692
rect 1606 658 1640 692
rect 1702 658 1736 692
rect 1798 658 1832 692
rect 1894 658 1928 692
rect 1990 658 2024 692
rect 2086 658 2120 692
rect 2182 658 2216 692
rect 2278 658 2312 692
rect 2988 658 3022 692
rect 3084 658 3118 692
rect 3180 658 3214 692
rect 3276 658 3310 692
rect 3372 658 3406 692
rect 3468 658 3502 692
rect 3564 658 3598 692
rect 3660 658 3694 692
rect 3756 658 3790 692
rect 3852 658 3886 692
rect 3948 658 3982 692
rect 4044 658 4078 692
rect 4140 658 4174 692
rect 4236 658 4270 692
rect 4332 658 4366 692
rect 4428 658 4462 692
<< locali >>
rect 309 2704 5027 2727
rect 309 332 332 2704
rect 366 2647 4970 2670
rect 366 389 389 2647
rect 822 2268 838 2302
rect 872 2268 934 2302
rect 968 2268 1030 2302
rect 1064 2268 1126 2302
rect 1160 2268 1222 2302
rect 1256 2268 1318 2302
rect 1352 2268 1414 2302
rect 1448 2268 1510 2302
rect 1544 2268 1606 2302
rect 1640 2268 1702 2302
rect 1736 2268 1798 2302
rect 1832 2268 1894 2302
rect 1928 2268 1990 2302
rect 2024 2268 2086 2302
rect 2120 2268 2182 2302
rect 2216 2268 2278 2302
rect 2312 2268 2328 2302
rect 2972 2268 2988 2302
rect 3022 2268 3084 2302
rect 3118 2268 3180 2302
rect 3214 2268 3276 2302
rect 3310 2268 3372 2302
rect 3406 2268 3468 2302
rect 3502 2268 3564 2302
rect 3598 2268 3660 2302
rect 3694 2268 3756 2302
rect 3790 2268 3852 2302
rect 3886 2268 3948 2302
rect 3982 2268 4044 2302
rect 4078 2268 4140 2302
rect 4174 2268 4236 2302
rect 4270 2268 4332 2302
rect 4366 2268 4428 2302
rect 4462 2268 4478 2302
rect 822 658 838 692
rect 872 658 934 692
rect 968 658 1030 692
rect 1064 658 1126 692
rect 1160 658 1222 692
rect 1256 658 1318 692
rect 1352 658 1414 692
rect 1448 658 1510 692
rect 1544 658 1606 692
rect 1640 658 1702 692
rect 1736 658 1798 692
rect 1832 658 1894 692
rect 1928 658 1990 692
rect 2024 658 2086 692
rect 2120 658 2182 692
rect 2216 658 2278 692
rect 2312 658 2328 692
rect 2972 658 2988 692
rect 3022 658 3084 692
rect 3118 658 3180 692
rect 3214 658 3276 692
rect 3310 658 3372 692
rect 3406 658 3468 692
rect 3502 658 3564 692
rect 3598 658 3660 692
rect 3694 658 3756 692
rect 3790 658 3852 692
rect 3886 658 3948 692
rect 3982 658 4044 692
rect 4078 658 4140 692
rect 4174 658 4236 692
rect 4270 658 4332 692
rect 4366 658 4428 692
rect 4462 658 4478 692
rect 4947 389 4970 2647
rect 366 366 4970 389
rect 5004 332 5027 2704
rect 309 309 5027 332
<< viali >>
rect 332 2670 5004 2704
rect 332 366 366 2670
rect 838 2268 872 2302
rect 934 2268 968 2302
rect 1030 2268 1064 2302
rect 1126 2268 1160 2302
rect 1222 2268 1256 2302
rect 1318 2268 1352 2302
rect 1414 2268 1448 2302
rect 1510 2268 1544 2302
rect 1606 2268 1640 2302
rect 1702 2268 1736 2302
rect 1798 2268 1832 2302
rect 1894 2268 1928 2302
rect 1990 2268 2024 2302
rect 2086 2268 2120 2302
rect 2182 2268 2216 2302
rect 2278 2268 2312 2302
rect 2988 2268 3022 2302
rect 3084 2268 3118 2302
rect 3180 2268 3214 2302
rect 3276 2268 3310 2302
rect 3372 2268 3406 2302
rect 3468 2268 3502 2302
rect 3564 2268 3598 2302
rect 3660 2268 3694 2302
rect 3756 2268 3790 2302
rect 3852 2268 3886 2302
rect 3948 2268 3982 2302
rect 4044 2268 4078 2302
rect 4140 2268 4174 2302
rect 4236 2268 4270 2302
rect 4332 2268 4366 2302
rect 4428 2268 4462 2302
rect 838 658 872 692
rect 934 658 968 692
rect 1030 658 1064 692
rect 1126 658 1160 692
rect 1222 658 1256 692
rect 1318 658 1352 692
rect 1414 658 1448 692
rect 1510 658 1544 692
rect 1606 658 1640 692
rect 1702 658 1736 692
rect 1798 658 1832 692
rect 1894 658 1928 692
rect 1990 658 2024 692
rect 2086 658 2120 692
rect 2182 658 2216 692
rect 2278 658 2312 692
rect 2988 658 3022 692
rect 3084 658 3118 692
rect 3180 658 3214 692
rect 3276 658 3310 692
rect 3372 658 3406 692
rect 3468 658 3502 692
rect 3564 658 3598 692
rect 3660 658 3694 692
rect 3756 658 3790 692
rect 3852 658 3886 692
rect 3948 658 3982 692
rect 4044 658 4078 692
rect 4140 658 4174 692
rect 4236 658 4270 692
rect 4332 658 4366 692
rect 4428 658 4462 692
rect 4970 366 5004 2670
rect 332 332 5004 366
<< metal1 >>
rect 309 2704 5027 2727
rect 309 332 332 2704
rect 366 2647 4970 2670
rect 366 389 389 2647
rect 704 2302 2324 2308
rect 704 2268 838 2302
rect 872 2268 934 2302
rect 968 2268 1030 2302
rect 1064 2268 1126 2302
rect 1160 2268 1222 2302
rect 1256 2268 1318 2302
rect 1352 2268 1414 2302
rect 1448 2268 1510 2302
rect 1544 2268 1606 2302
rect 1640 2268 1702 2302
rect 1736 2268 1798 2302
rect 1832 2268 1894 2302
rect 1928 2268 1990 2302
rect 2024 2268 2086 2302
rect 2120 2268 2182 2302
rect 2216 2268 2278 2302
rect 2312 2268 2324 2302
rect 704 2262 2324 2268
rect 2976 2302 4596 2308
rect 2976 2268 2988 2302
rect 3022 2268 3084 2302
rect 3118 2268 3180 2302
rect 3214 2268 3276 2302
rect 3310 2268 3372 2302
rect 3406 2268 3468 2302
rect 3502 2268 3564 2302
rect 3598 2268 3660 2302
rect 3694 2268 3756 2302
rect 3790 2268 3852 2302
rect 3886 2268 3948 2302
rect 3982 2268 4044 2302
rect 4078 2268 4140 2302
rect 4174 2268 4236 2302
rect 4270 2268 4332 2302
rect 4366 2268 4428 2302
rect 4462 2268 4596 2302
rect 2976 2262 4596 2268
rect 704 698 750 2262
rect 877 1886 929 1892
rect 877 1828 929 1834
rect 1069 1886 1121 1892
rect 1069 1828 1121 1834
rect 1261 1886 1313 1892
rect 1261 1828 1313 1834
rect 1453 1886 1505 1892
rect 1453 1828 1505 1834
rect 1645 1886 1697 1892
rect 1645 1828 1697 1834
rect 1837 1886 1889 1892
rect 1837 1828 1889 1834
rect 2029 1886 2081 1892
rect 2029 1828 2081 1834
rect 2221 1886 2273 1892
rect 2221 1828 2273 1834
rect 3027 1886 3079 1892
rect 3027 1828 3079 1834
rect 3219 1886 3271 1892
rect 3219 1828 3271 1834
rect 3411 1886 3463 1892
rect 3411 1828 3463 1834
rect 3603 1886 3655 1892
rect 3603 1828 3655 1834
rect 3795 1886 3847 1892
rect 3795 1828 3847 1834
rect 3987 1886 4039 1892
rect 3987 1828 4039 1834
rect 4179 1886 4231 1892
rect 4179 1828 4231 1834
rect 4371 1886 4423 1892
rect 4371 1828 4423 1834
rect 877 1786 929 1792
rect 877 1728 929 1734
rect 1069 1786 1121 1792
rect 1069 1728 1121 1734
rect 1261 1786 1313 1792
rect 1261 1728 1313 1734
rect 1453 1786 1505 1792
rect 1453 1728 1505 1734
rect 1645 1786 1697 1792
rect 1645 1728 1697 1734
rect 1837 1786 1889 1792
rect 1837 1728 1889 1734
rect 2029 1786 2081 1792
rect 2029 1728 2081 1734
rect 2221 1786 2273 1792
rect 2221 1728 2273 1734
rect 3027 1786 3079 1792
rect 3027 1728 3079 1734
rect 3219 1786 3271 1792
rect 3219 1728 3271 1734
rect 3411 1786 3463 1792
rect 3411 1728 3463 1734
rect 3603 1786 3655 1792
rect 3603 1728 3655 1734
rect 3795 1786 3847 1792
rect 3795 1728 3847 1734
rect 3987 1786 4039 1792
rect 3987 1728 4039 1734
rect 4179 1786 4231 1792
rect 4179 1728 4231 1734
rect 4371 1786 4423 1792
rect 4371 1728 4423 1734
rect 877 1686 929 1692
rect 877 1628 929 1634
rect 1069 1686 1121 1692
rect 1069 1628 1121 1634
rect 1261 1686 1313 1692
rect 1261 1628 1313 1634
rect 1453 1686 1505 1692
rect 1453 1628 1505 1634
rect 1645 1686 1697 1692
rect 1645 1628 1697 1634
rect 1837 1686 1889 1692
rect 1837 1628 1889 1634
rect 2029 1686 2081 1692
rect 2029 1628 2081 1634
rect 2221 1686 2273 1692
rect 2221 1628 2273 1634
rect 3027 1686 3079 1692
rect 3027 1628 3079 1634
rect 3219 1686 3271 1692
rect 3219 1628 3271 1634
rect 3411 1686 3463 1692
rect 3411 1628 3463 1634
rect 3603 1686 3655 1692
rect 3603 1628 3655 1634
rect 3795 1686 3847 1692
rect 3795 1628 3847 1634
rect 3987 1686 4039 1692
rect 3987 1628 4039 1634
rect 4179 1686 4231 1692
rect 4179 1628 4231 1634
rect 4371 1686 4423 1692
rect 4371 1628 4423 1634
rect 781 1326 833 1332
rect 781 1268 833 1274
rect 973 1326 1025 1332
rect 973 1268 1025 1274
rect 1165 1326 1217 1332
rect 1165 1268 1217 1274
rect 1357 1326 1409 1332
rect 1357 1268 1409 1274
rect 1549 1326 1601 1332
rect 1549 1268 1601 1274
rect 1741 1326 1793 1332
rect 1741 1268 1793 1274
rect 1933 1326 1985 1332
rect 1933 1268 1985 1274
rect 2125 1326 2177 1332
rect 2125 1268 2177 1274
rect 2317 1326 2369 1332
rect 2317 1268 2369 1274
rect 2931 1326 2983 1332
rect 2931 1268 2983 1274
rect 3123 1326 3175 1332
rect 3123 1268 3175 1274
rect 3315 1326 3367 1332
rect 3315 1268 3367 1274
rect 3507 1326 3559 1332
rect 3507 1268 3559 1274
rect 3699 1326 3751 1332
rect 3699 1268 3751 1274
rect 3891 1326 3943 1332
rect 3891 1268 3943 1274
rect 4083 1326 4135 1332
rect 4083 1268 4135 1274
rect 4275 1326 4327 1332
rect 4275 1268 4327 1274
rect 4467 1326 4519 1332
rect 4467 1268 4519 1274
rect 781 1226 833 1232
rect 781 1168 833 1174
rect 973 1226 1025 1232
rect 973 1168 1025 1174
rect 1165 1226 1217 1232
rect 1165 1168 1217 1174
rect 1357 1226 1409 1232
rect 1357 1168 1409 1174
rect 1549 1226 1601 1232
rect 1549 1168 1601 1174
rect 1741 1226 1793 1232
rect 1741 1168 1793 1174
rect 1933 1226 1985 1232
rect 1933 1168 1985 1174
rect 2125 1226 2177 1232
rect 2125 1168 2177 1174
rect 2317 1226 2369 1232
rect 2317 1168 2369 1174
rect 2931 1226 2983 1232
rect 2931 1168 2983 1174
rect 3123 1226 3175 1232
rect 3123 1168 3175 1174
rect 3315 1226 3367 1232
rect 3315 1168 3367 1174
rect 3507 1226 3559 1232
rect 3507 1168 3559 1174
rect 3699 1226 3751 1232
rect 3699 1168 3751 1174
rect 3891 1226 3943 1232
rect 3891 1168 3943 1174
rect 4083 1226 4135 1232
rect 4083 1168 4135 1174
rect 4275 1226 4327 1232
rect 4275 1168 4327 1174
rect 4467 1226 4519 1232
rect 4467 1168 4519 1174
rect 781 1126 833 1132
rect 781 1068 833 1074
rect 973 1126 1025 1132
rect 973 1068 1025 1074
rect 1165 1126 1217 1132
rect 1165 1068 1217 1074
rect 1357 1126 1409 1132
rect 1357 1068 1409 1074
rect 1549 1126 1601 1132
rect 1549 1068 1601 1074
rect 1741 1126 1793 1132
rect 1741 1068 1793 1074
rect 1933 1126 1985 1132
rect 1933 1068 1985 1074
rect 2125 1126 2177 1132
rect 2125 1068 2177 1074
rect 2317 1126 2369 1132
rect 2317 1068 2369 1074
rect 2931 1126 2983 1132
rect 2931 1068 2983 1074
rect 3123 1126 3175 1132
rect 3123 1068 3175 1074
rect 3315 1126 3367 1132
rect 3315 1068 3367 1074
rect 3507 1126 3559 1132
rect 3507 1068 3559 1074
rect 3699 1126 3751 1132
rect 3699 1068 3751 1074
rect 3891 1126 3943 1132
rect 3891 1068 3943 1074
rect 4083 1126 4135 1132
rect 4083 1068 4135 1074
rect 4275 1126 4327 1132
rect 4275 1068 4327 1074
rect 4467 1126 4519 1132
rect 4467 1068 4519 1074
rect 4550 698 4596 2262
rect 704 692 2324 698
rect 704 658 838 692
rect 872 658 934 692
rect 968 658 1030 692
rect 1064 658 1126 692
rect 1160 658 1222 692
rect 1256 658 1318 692
rect 1352 658 1414 692
rect 1448 658 1510 692
rect 1544 658 1606 692
rect 1640 658 1702 692
rect 1736 658 1798 692
rect 1832 658 1894 692
rect 1928 658 1990 692
rect 2024 658 2086 692
rect 2120 658 2182 692
rect 2216 658 2278 692
rect 2312 658 2324 692
rect 704 652 2324 658
rect 2976 692 4596 698
rect 2976 658 2988 692
rect 3022 658 3084 692
rect 3118 658 3180 692
rect 3214 658 3276 692
rect 3310 658 3372 692
rect 3406 658 3468 692
rect 3502 658 3564 692
rect 3598 658 3660 692
rect 3694 658 3756 692
rect 3790 658 3852 692
rect 3886 658 3948 692
rect 3982 658 4044 692
rect 4078 658 4140 692
rect 4174 658 4236 692
rect 4270 658 4332 692
rect 4366 658 4428 692
rect 4462 658 4596 692
rect 2976 652 4596 658
rect 786 599 838 605
rect 786 541 838 547
rect 2312 599 2364 605
rect 2312 541 2364 547
rect 2936 599 2988 605
rect 2936 541 2988 547
rect 4462 599 4514 605
rect 4462 541 4514 547
rect 4947 389 4970 2647
rect 366 366 4970 389
rect 5004 332 5027 2704
rect 309 309 5027 332
<< via1 >>
rect 877 1834 929 1886
rect 1069 1834 1121 1886
rect 1261 1834 1313 1886
rect 1453 1834 1505 1886
rect 1645 1834 1697 1886
rect 1837 1834 1889 1886
rect 2029 1834 2081 1886
rect 2221 1834 2273 1886
rect 3027 1834 3079 1886
rect 3219 1834 3271 1886
rect 3411 1834 3463 1886
rect 3603 1834 3655 1886
rect 3795 1834 3847 1886
rect 3987 1834 4039 1886
rect 4179 1834 4231 1886
rect 4371 1834 4423 1886
rect 877 1734 929 1786
rect 1069 1734 1121 1786
rect 1261 1734 1313 1786
rect 1453 1734 1505 1786
rect 1645 1734 1697 1786
rect 1837 1734 1889 1786
rect 2029 1734 2081 1786
rect 2221 1734 2273 1786
rect 3027 1734 3079 1786
rect 3219 1734 3271 1786
rect 3411 1734 3463 1786
rect 3603 1734 3655 1786
rect 3795 1734 3847 1786
rect 3987 1734 4039 1786
rect 4179 1734 4231 1786
rect 4371 1734 4423 1786
rect 877 1634 929 1686
rect 1069 1634 1121 1686
rect 1261 1634 1313 1686
rect 1453 1634 1505 1686
rect 1645 1634 1697 1686
rect 1837 1634 1889 1686
rect 2029 1634 2081 1686
rect 2221 1634 2273 1686
rect 3027 1634 3079 1686
rect 3219 1634 3271 1686
rect 3411 1634 3463 1686
rect 3603 1634 3655 1686
rect 3795 1634 3847 1686
rect 3987 1634 4039 1686
rect 4179 1634 4231 1686
rect 4371 1634 4423 1686
rect 781 1274 833 1326
rect 973 1274 1025 1326
rect 1165 1274 1217 1326
rect 1357 1274 1409 1326
rect 1549 1274 1601 1326
rect 1741 1274 1793 1326
rect 1933 1274 1985 1326
rect 2125 1274 2177 1326
rect 2317 1274 2369 1326
rect 2931 1274 2983 1326
rect 3123 1274 3175 1326
rect 3315 1274 3367 1326
rect 3507 1274 3559 1326
rect 3699 1274 3751 1326
rect 3891 1274 3943 1326
rect 4083 1274 4135 1326
rect 4275 1274 4327 1326
rect 4467 1274 4519 1326
rect 781 1174 833 1226
rect 973 1174 1025 1226
rect 1165 1174 1217 1226
rect 1357 1174 1409 1226
rect 1549 1174 1601 1226
rect 1741 1174 1793 1226
rect 1933 1174 1985 1226
rect 2125 1174 2177 1226
rect 2317 1174 2369 1226
rect 2931 1174 2983 1226
rect 3123 1174 3175 1226
rect 3315 1174 3367 1226
rect 3507 1174 3559 1226
rect 3699 1174 3751 1226
rect 3891 1174 3943 1226
rect 4083 1174 4135 1226
rect 4275 1174 4327 1226
rect 4467 1174 4519 1226
rect 781 1074 833 1126
rect 973 1074 1025 1126
rect 1165 1074 1217 1126
rect 1357 1074 1409 1126
rect 1549 1074 1601 1126
rect 1741 1074 1793 1126
rect 1933 1074 1985 1126
rect 2125 1074 2177 1126
rect 2317 1074 2369 1126
rect 2931 1074 2983 1126
rect 3123 1074 3175 1126
rect 3315 1074 3367 1126
rect 3507 1074 3559 1126
rect 3699 1074 3751 1126
rect 3891 1074 3943 1126
rect 4083 1074 4135 1126
rect 4275 1074 4327 1126
rect 4467 1074 4519 1126
rect 786 547 838 599
rect 2312 547 2364 599
rect 2936 547 2988 599
rect 4462 547 4514 599
<< metal2 >>
rect 780 1886 2370 1960
rect 780 1834 877 1886
rect 929 1834 1069 1886
rect 1121 1834 1261 1886
rect 1313 1834 1453 1886
rect 1505 1834 1645 1886
rect 1697 1834 1837 1886
rect 1889 1834 2029 1886
rect 2081 1834 2221 1886
rect 2273 1834 2370 1886
rect 780 1786 2370 1834
rect 780 1734 877 1786
rect 929 1734 1069 1786
rect 1121 1734 1261 1786
rect 1313 1734 1453 1786
rect 1505 1734 1645 1786
rect 1697 1734 1837 1786
rect 1889 1734 2029 1786
rect 2081 1734 2221 1786
rect 2273 1734 2370 1786
rect 780 1686 2370 1734
rect 780 1634 877 1686
rect 929 1634 1069 1686
rect 1121 1634 1261 1686
rect 1313 1634 1453 1686
rect 1505 1634 1645 1686
rect 1697 1634 1837 1686
rect 1889 1634 2029 1686
rect 2081 1634 2221 1686
rect 2273 1634 2370 1686
rect 780 1560 2370 1634
rect 2930 1886 4520 1960
rect 2930 1834 3027 1886
rect 3079 1834 3219 1886
rect 3271 1834 3411 1886
rect 3463 1834 3603 1886
rect 3655 1834 3795 1886
rect 3847 1834 3987 1886
rect 4039 1834 4179 1886
rect 4231 1834 4371 1886
rect 4423 1834 4520 1886
rect 2930 1786 4520 1834
rect 2930 1734 3027 1786
rect 3079 1734 3219 1786
rect 3271 1734 3411 1786
rect 3463 1734 3603 1786
rect 3655 1734 3795 1786
rect 3847 1734 3987 1786
rect 4039 1734 4179 1786
rect 4231 1734 4371 1786
rect 4423 1734 4520 1786
rect 2930 1686 4520 1734
rect 2930 1634 3027 1686
rect 3079 1634 3219 1686
rect 3271 1634 3411 1686
rect 3463 1634 3603 1686
rect 3655 1634 3795 1686
rect 3847 1634 3987 1686
rect 4039 1634 4179 1686
rect 4231 1634 4371 1686
rect 4423 1634 4520 1686
rect 2930 1560 4520 1634
rect 780 1326 4520 1400
rect 780 1274 781 1326
rect 833 1274 973 1326
rect 1025 1274 1165 1326
rect 1217 1274 1357 1326
rect 1409 1274 1549 1326
rect 1601 1274 1741 1326
rect 1793 1274 1933 1326
rect 1985 1274 2125 1326
rect 2177 1274 2317 1326
rect 2369 1274 2931 1326
rect 2983 1274 3123 1326
rect 3175 1274 3315 1326
rect 3367 1274 3507 1326
rect 3559 1274 3699 1326
rect 3751 1274 3891 1326
rect 3943 1274 4083 1326
rect 4135 1274 4275 1326
rect 4327 1274 4467 1326
rect 4519 1274 4520 1326
rect 780 1226 4520 1274
rect 780 1174 781 1226
rect 833 1174 973 1226
rect 1025 1174 1165 1226
rect 1217 1174 1357 1226
rect 1409 1174 1549 1226
rect 1601 1174 1741 1226
rect 1793 1174 1933 1226
rect 1985 1174 2125 1226
rect 2177 1174 2317 1226
rect 2369 1174 2931 1226
rect 2983 1174 3123 1226
rect 3175 1174 3315 1226
rect 3367 1174 3507 1226
rect 3559 1174 3699 1226
rect 3751 1174 3891 1226
rect 3943 1174 4083 1226
rect 4135 1174 4275 1226
rect 4327 1174 4467 1226
rect 4519 1174 4520 1226
rect 780 1126 4520 1174
rect 780 1074 781 1126
rect 833 1074 973 1126
rect 1025 1074 1165 1126
rect 1217 1074 1357 1126
rect 1409 1074 1549 1126
rect 1601 1074 1741 1126
rect 1793 1074 1933 1126
rect 1985 1074 2125 1126
rect 2177 1074 2317 1126
rect 2369 1074 2931 1126
rect 2983 1074 3123 1126
rect 3175 1074 3315 1126
rect 3367 1074 3507 1126
rect 3559 1074 3699 1126
rect 3751 1074 3891 1126
rect 3943 1074 4083 1126
rect 4135 1074 4275 1126
rect 4327 1074 4467 1126
rect 4519 1074 4520 1126
rect 780 1000 4520 1074
rect 780 599 844 1000
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 2306 599 2370 1000
rect 2306 547 2312 599
rect 2364 547 2370 599
rect 2306 541 2370 547
rect 2930 599 2994 1000
rect 2930 547 2936 599
rect 2988 547 2994 599
rect 2930 541 2994 547
rect 4456 599 4520 1000
rect 4456 547 4462 599
rect 4514 547 4520 599
rect 4456 541 4520 547
use sky130_fd_pr__nfet_01v8_lvt_PZ7LY8  M1
timestamp 1797890151
transform 1 0 1575 0 1 1480
box -935 -960 935 960
use sky130_fd_pr__nfet_01v8_lvt_PZ7LY8  M2
timestamp 1797890151
transform 1 0 3725 0 1 1480
box -935 -960 935 960
<< labels >>
rlabel metal1 309 309 389 389 0 vdd_ring
rlabel metal1 704 652 750 2308 0 inp
port 1 nsew signal bidirectional
rlabel metal1 4550 652 4596 2308 0 inn
port 2 nsew signal bidirectional
rlabel metal2 2930 1560 4520 1960 0 outp
port 3 nsew signal bidirectional
rlabel metal2 780 1560 2370 1960 0 outn
port 4 nsew signal bidirectional
rlabel metal2 780 1000 4520 1400 0 s
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5336 3036
<< end >>
