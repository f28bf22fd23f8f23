magic
tech sky130A
magscale 1 2
timestamp 1797890100
<< checkpaint >>
rect -1054 2170 8782 3998
rect -1811 -1054 8782 2170
rect -1811 -2170 1811 -1054
<< dnwell >>
rect 286 286 7442 2658
<< nwell >>
rect 206 2452 7522 2738
rect 206 492 492 2452
rect 7236 492 7522 2452
rect 206 206 7522 492
<< nsubdiff >>
rect 289 2612 7439 2655
rect 289 332 332 2612
rect 366 2535 7362 2578
rect 366 409 409 2535
rect 7319 409 7362 2535
rect 366 366 7362 409
rect 7396 332 7439 2612
rect 289 289 7439 332
<< nsubdiffcont >>
rect 332 2578 7396 2612
rect 332 366 366 2578
rect 7362 366 7396 2578
rect 332 332 7396 366
<< poly >>
rect 1528 2202 2266 2218
rect 1528 2168 1544 2202
rect 1578 2168 1640 2202
rect 1674 2168 1736 2202
rect 1770 2168 1832 2202
rect 1866 2168 1928 2202
rect 1962 2168 2024 2202
rect 2058 2168 2120 2202
rect 2154 2168 2216 2202
rect 2250 2168 2266 2202
rect 1528 2152 2266 2168
rect 2810 2202 3548 2218
rect 2810 2168 2826 2202
rect 2860 2168 2922 2202
rect 2956 2168 3018 2202
rect 3052 2168 3114 2202
rect 3148 2168 3210 2202
rect 3244 2168 3306 2202
rect 3340 2168 3402 2202
rect 3436 2168 3498 2202
rect 3532 2168 3548 2202
rect 2810 2152 3548 2168
rect 4092 2202 4830 2218
rect 4092 2168 4108 2202
rect 4142 2168 4204 2202
rect 4238 2168 4300 2202
rect 4334 2168 4396 2202
rect 4430 2168 4492 2202
rect 4526 2168 4588 2202
rect 4622 2168 4684 2202
rect 4718 2168 4780 2202
rect 4814 2168 4830 2202
rect 4092 2152 4830 2168
rect 5374 2202 6112 2218
rect 5374 2168 5390 2202
rect 5424 2168 5486 2202
rect 5520 2168 5582 2202
rect 5616 2168 5678 2202
rect 5712 2168 5774 2202
rect 5808 2168 5870 2202
rect 5904 2168 5966 2202
rect 6000 2168 6062 2202
rect 6096 2168 6112 2202
rect 5374 2152 6112 2168
rect 1528 692 2266 708
rect 1528 658 1544 692
rect 1578 658 1640 692
rect 1674 658 1736 692
rect 1770 658 1832 692
rect 1866 658 1928 692
rect 1962 658 2024 692
rect 2058 658 2120 692
rect 2154 658 2216 692
rect 2250 658 2266 692
rect 1528 642 2266 658
rect 2810 692 3548 708
rect 2810 658 2826 692
rect 2860 658 2922 692
rect 2956 658 3018 692
rect 3052 658 3114 692
rect 3148 658 3210 692
rect 3244 658 3306 692
rect 3340 658 3402 692
rect 3436 658 3498 692
rect 3532 658 3548 692
rect 2810 642 3548 658
rect 4092 692 4830 708
rect 4092 658 4108 692
rect 4142 658 4204 692
rect 4238 658 4300 692
rect 4334 658 4396 692
rect 4430 658 4492 692
rect 4526 658 4588 692
rect 4622 658 4684 692
rect 4718 658 4780 692
rect 4814 658 4830 692
rect 4092 642 4830 658
rect 5374 692 6112 708
rect 5374 658 5390 692
rect 5424 658 5486 692
rect 5520 658 5582 692
rect 5616 658 5678 692
rect 5712 658 5774 692
rect 5808 658 5870 692
rect 5904 658 5966 692
rect 6000 658 6062 692
rect 6096 658 6112 692
rect 5374 642 6112 658
<< polycont >>
rect 1544 2168 1578 2202
rect 1640 2168 1674 2202
rect 1736 2168 1770 2202
rect 1832 2168 1866 2202
rect 1928 2168 1962 2202
rect 2024 2168 2058 2202
rect 2120 2168 2154 2202
rect 2216 2168 2250 2202
rect 2826 2168 2860 2202
rect 2922 2168 2956 2202
rect 3018 2168 3052 2202
rect 3114 2168 3148 2202
rect 3210 2168 3244 2202
rect 3306 2168 3340 2202
rect 3402 2168 3436 2202
rect 3498 2168 3532 2202
rect 4108 2168 4142 2202
rect 4204 2168 4238 2202
rect 4300 2168 4334 2202
rect 4396 2168 4430 2202
rect 4492 2168 4526 2202
rect 4588 2168 4622 2202
rect 4684 2168 4718 2202
rect 4780 2168 4814 2202
rect 5390 2168 5424 2202
rect 5486 2168 5520 2202
rect 5582 2168 5616 2202
rect 5678 2168 5712 2202
rect 5774 2168 5808 2202
rect 5870 2168 5904 2202
rect 5966 2168 6000 2202
rect 6062 2168 6096 2202
rect 1544 658 1578 692
rect 1640 658 1674 692
rect 1736 658 1770 692
rect 1832 658 1866 692
rect 1928 658 1962 692
rect 2024 658 2058 692
rect 2120 658 2154 692
rect 2216 658 2250 692
rect 2826 658 2860 692
rect 2922 658 2956 692
rect 3018 658 3052 692
rect 3114 658 3148 692
rect 3210 658 3244 692
rect 3306 658 3340 692
rect 3402 658 3436 692
rect 3498 658 3532 692
rect 4108 658 4142 692
rect 4204 658 4238 692
rect 4300 658 4334 692
rect 4396 658 4430 692
rect 4492 658 4526 692
rect 4588 658 4622 692
rect 4684 658 4718 692
rect 4780 658 4814 692
rect 5390 658 5424 692
rect 5486 658 5520 692
rect 5582 658 5616 692
rect 5678 658 5712 692
rect 5774 658 5808 692
rect 5870 658 5904 692
rect 5966 658 6000 692
rect 6062 658 6096 692
<< locali >>
rect 309 2612 7419 2635
rect 309 332 332 2612
rect 366 2555 7362 2578
rect 366 389 389 2555
rect 1528 2168 1544 2202
rect 1578 2168 1640 2202
rect 1674 2168 1736 2202
rect 1770 2168 1832 2202
rect 1866 2168 1928 2202
rect 1962 2168 2024 2202
rect 2058 2168 2120 2202
rect 2154 2168 2216 2202
rect 2250 2168 2266 2202
rect 2810 2168 2826 2202
rect 2860 2168 2922 2202
rect 2956 2168 3018 2202
rect 3052 2168 3114 2202
rect 3148 2168 3210 2202
rect 3244 2168 3306 2202
rect 3340 2168 3402 2202
rect 3436 2168 3498 2202
rect 3532 2168 3548 2202
rect 4092 2168 4108 2202
rect 4142 2168 4204 2202
rect 4238 2168 4300 2202
rect 4334 2168 4396 2202
rect 4430 2168 4492 2202
rect 4526 2168 4588 2202
rect 4622 2168 4684 2202
rect 4718 2168 4780 2202
rect 4814 2168 4830 2202
rect 5374 2168 5390 2202
rect 5424 2168 5486 2202
rect 5520 2168 5582 2202
rect 5616 2168 5678 2202
rect 5712 2168 5774 2202
rect 5808 2168 5870 2202
rect 5904 2168 5966 2202
rect 6000 2168 6062 2202
rect 6096 2168 6112 2202
rect 1528 658 1544 692
rect 1578 658 1640 692
rect 1674 658 1736 692
rect 1770 658 1832 692
rect 1866 658 1928 692
rect 1962 658 2024 692
rect 2058 658 2120 692
rect 2154 658 2216 692
rect 2250 658 2266 692
rect 2810 658 2826 692
rect 2860 658 2922 692
rect 2956 658 3018 692
rect 3052 658 3114 692
rect 3148 658 3210 692
rect 3244 658 3306 692
rect 3340 658 3402 692
rect 3436 658 3498 692
rect 3532 658 3548 692
rect 4092 658 4108 692
rect 4142 658 4204 692
rect 4238 658 4300 692
rect 4334 658 4396 692
rect 4430 658 4492 692
rect 4526 658 4588 692
rect 4622 658 4684 692
rect 4718 658 4780 692
rect 4814 658 4830 692
rect 5374 658 5390 692
rect 5424 658 5486 692
rect 5520 658 5582 692
rect 5616 658 5678 692
rect 5712 658 5774 692
rect 5808 658 5870 692
rect 5904 658 5966 692
rect 6000 658 6062 692
rect 6096 658 6112 692
rect 7339 389 7362 2555
rect 366 366 7362 389
rect 7396 332 7419 2612
rect 309 309 7419 332
<< viali >>
rect 332 2578 7396 2612
rect 332 366 366 2578
rect 1544 2168 1578 2202
rect 1640 2168 1674 2202
rect 1736 2168 1770 2202
rect 1832 2168 1866 2202
rect 1928 2168 1962 2202
rect 2024 2168 2058 2202
rect 2120 2168 2154 2202
rect 2216 2168 2250 2202
rect 2826 2168 2860 2202
rect 2922 2168 2956 2202
rect 3018 2168 3052 2202
rect 3114 2168 3148 2202
rect 3210 2168 3244 2202
rect 3306 2168 3340 2202
rect 3402 2168 3436 2202
rect 3498 2168 3532 2202
rect 4108 2168 4142 2202
rect 4204 2168 4238 2202
rect 4300 2168 4334 2202
rect 4396 2168 4430 2202
rect 4492 2168 4526 2202
rect 4588 2168 4622 2202
rect 4684 2168 4718 2202
rect 4780 2168 4814 2202
rect 5390 2168 5424 2202
rect 5486 2168 5520 2202
rect 5582 2168 5616 2202
rect 5678 2168 5712 2202
rect 5774 2168 5808 2202
rect 5870 2168 5904 2202
rect 5966 2168 6000 2202
rect 6062 2168 6096 2202
rect 1544 658 1578 692
rect 1640 658 1674 692
rect 1736 658 1770 692
rect 1832 658 1866 692
rect 1928 658 1962 692
rect 2024 658 2058 692
rect 2120 658 2154 692
rect 2216 658 2250 692
rect 2826 658 2860 692
rect 2922 658 2956 692
rect 3018 658 3052 692
rect 3114 658 3148 692
rect 3210 658 3244 692
rect 3306 658 3340 692
rect 3402 658 3436 692
rect 3498 658 3532 692
rect 4108 658 4142 692
rect 4204 658 4238 692
rect 4300 658 4334 692
rect 4396 658 4430 692
rect 4492 658 4526 692
rect 4588 658 4622 692
rect 4684 658 4718 692
rect 4780 658 4814 692
rect 5390 658 5424 692
rect 5486 658 5520 692
rect 5582 658 5616 692
rect 5678 658 5712 692
rect 5774 658 5808 692
rect 5870 658 5904 692
rect 5966 658 6000 692
rect 6062 658 6096 692
rect 7362 366 7396 2578
rect 332 332 7396 366
<< metal1 >>
rect 309 2612 7419 2635
rect 309 332 332 2612
rect 366 2555 7362 2578
rect 366 389 389 2555
rect 2335 2211 2387 2217
rect 922 2162 1102 2208
rect 1532 2202 2335 2208
rect 1532 2168 1544 2202
rect 1578 2168 1640 2202
rect 1674 2168 1736 2202
rect 1770 2168 1832 2202
rect 1866 2168 1928 2202
rect 1962 2168 2024 2202
rect 2058 2168 2120 2202
rect 2154 2168 2216 2202
rect 2250 2168 2335 2202
rect 1532 2162 2335 2168
rect 781 1186 833 1192
rect 781 1128 833 1134
rect 877 1186 929 1192
rect 877 1128 929 1134
rect 973 1186 1025 1192
rect 1056 1142 1102 2162
rect 5253 2211 5305 2217
rect 2814 2202 3666 2208
rect 2814 2168 2826 2202
rect 2860 2168 2922 2202
rect 2956 2168 3018 2202
rect 3052 2168 3114 2202
rect 3148 2168 3210 2202
rect 3244 2168 3306 2202
rect 3340 2168 3402 2202
rect 3436 2168 3498 2202
rect 3532 2168 3666 2202
rect 2814 2162 3666 2168
rect 2335 2153 2387 2159
rect 1583 1546 1635 1552
rect 1583 1488 1635 1494
rect 1775 1546 1827 1552
rect 1775 1488 1827 1494
rect 1967 1546 2019 1552
rect 1967 1488 2019 1494
rect 2159 1546 2211 1552
rect 2159 1488 2211 1494
rect 1583 1446 1635 1452
rect 1583 1388 1635 1394
rect 1775 1446 1827 1452
rect 1775 1388 1827 1394
rect 1967 1446 2019 1452
rect 1967 1388 2019 1394
rect 2159 1446 2211 1452
rect 2159 1388 2211 1394
rect 1487 1186 1539 1192
rect 973 1128 1025 1134
rect 1053 1136 1105 1142
rect 781 1086 833 1092
rect 781 1028 833 1034
rect 877 1086 929 1092
rect 877 1028 929 1034
rect 973 1086 1025 1092
rect 1487 1128 1539 1134
rect 1679 1186 1731 1192
rect 1679 1128 1731 1134
rect 1871 1186 1923 1192
rect 1871 1128 1923 1134
rect 2063 1186 2115 1192
rect 2063 1128 2115 1134
rect 2255 1186 2307 1192
rect 2255 1128 2307 1134
rect 1053 1078 1105 1084
rect 1487 1086 1539 1092
rect 973 1028 1025 1034
rect 1056 698 1102 1078
rect 1487 1028 1539 1034
rect 1679 1086 1731 1092
rect 1679 1028 1731 1034
rect 1871 1086 1923 1092
rect 1871 1028 1923 1034
rect 2063 1086 2115 1092
rect 2063 1028 2115 1034
rect 2255 1086 2307 1092
rect 2255 1028 2307 1034
rect 2338 698 2384 2153
rect 2865 1866 2917 1872
rect 2865 1808 2917 1814
rect 3057 1866 3109 1872
rect 3057 1808 3109 1814
rect 3249 1866 3301 1872
rect 3249 1808 3301 1814
rect 3441 1866 3493 1872
rect 3441 1808 3493 1814
rect 2865 1766 2917 1772
rect 2865 1708 2917 1714
rect 3057 1766 3109 1772
rect 3057 1708 3109 1714
rect 3249 1766 3301 1772
rect 3249 1708 3301 1714
rect 3441 1766 3493 1772
rect 3441 1708 3493 1714
rect 2769 1186 2821 1192
rect 2769 1128 2821 1134
rect 2961 1186 3013 1192
rect 2961 1128 3013 1134
rect 3153 1186 3205 1192
rect 3153 1128 3205 1134
rect 3345 1186 3397 1192
rect 3345 1128 3397 1134
rect 3537 1186 3589 1192
rect 3537 1128 3589 1134
rect 2769 1086 2821 1092
rect 2769 1028 2821 1034
rect 2961 1086 3013 1092
rect 2961 1028 3013 1034
rect 3153 1086 3205 1092
rect 3153 1028 3205 1034
rect 3345 1086 3397 1092
rect 3345 1028 3397 1034
rect 3537 1086 3589 1092
rect 3537 1028 3589 1034
rect 3620 707 3666 2162
rect 3974 2202 4826 2208
rect 3974 2168 4108 2202
rect 4142 2168 4204 2202
rect 4238 2168 4300 2202
rect 4334 2168 4396 2202
rect 4430 2168 4492 2202
rect 4526 2168 4588 2202
rect 4622 2168 4684 2202
rect 4718 2168 4780 2202
rect 4814 2168 4826 2202
rect 3974 2162 4826 2168
rect 3974 707 4020 2162
rect 5305 2202 6108 2208
rect 5305 2168 5390 2202
rect 5424 2168 5486 2202
rect 5520 2168 5582 2202
rect 5616 2168 5678 2202
rect 5712 2168 5774 2202
rect 5808 2168 5870 2202
rect 5904 2168 5966 2202
rect 6000 2168 6062 2202
rect 6096 2168 6108 2202
rect 5305 2162 6108 2168
rect 6538 2162 6814 2208
rect 5253 2153 5305 2159
rect 4147 1866 4199 1872
rect 4147 1808 4199 1814
rect 4339 1866 4391 1872
rect 4339 1808 4391 1814
rect 4531 1866 4583 1872
rect 4531 1808 4583 1814
rect 4723 1866 4775 1872
rect 4723 1808 4775 1814
rect 4147 1766 4199 1772
rect 4147 1708 4199 1714
rect 4339 1766 4391 1772
rect 4339 1708 4391 1714
rect 4531 1766 4583 1772
rect 4531 1708 4583 1714
rect 4723 1766 4775 1772
rect 4723 1708 4775 1714
rect 4051 1186 4103 1192
rect 4051 1128 4103 1134
rect 4243 1186 4295 1192
rect 4243 1128 4295 1134
rect 4435 1186 4487 1192
rect 4435 1128 4487 1134
rect 4627 1186 4679 1192
rect 4627 1128 4679 1134
rect 4819 1186 4871 1192
rect 4819 1128 4871 1134
rect 4051 1086 4103 1092
rect 4051 1028 4103 1034
rect 4243 1086 4295 1092
rect 4243 1028 4295 1034
rect 4435 1086 4487 1092
rect 4435 1028 4487 1034
rect 4627 1086 4679 1092
rect 4627 1028 4679 1034
rect 4819 1086 4871 1092
rect 4819 1028 4871 1034
rect 3617 701 3669 707
rect 826 652 1102 698
rect 1532 692 2384 698
rect 1532 658 1544 692
rect 1578 658 1640 692
rect 1674 658 1736 692
rect 1770 658 1832 692
rect 1866 658 1928 692
rect 1962 658 2024 692
rect 2058 658 2120 692
rect 2154 658 2216 692
rect 2250 658 2384 692
rect 1532 652 2384 658
rect 2814 692 3617 698
rect 2814 658 2826 692
rect 2860 658 2922 692
rect 2956 658 3018 692
rect 3052 658 3114 692
rect 3148 658 3210 692
rect 3244 658 3306 692
rect 3340 658 3402 692
rect 3436 658 3498 692
rect 3532 658 3617 692
rect 2814 652 3617 658
rect 3617 643 3669 649
rect 3971 701 4023 707
rect 5256 698 5302 2153
rect 5429 1546 5481 1552
rect 5429 1488 5481 1494
rect 5621 1546 5673 1552
rect 5621 1488 5673 1494
rect 5813 1546 5865 1552
rect 5813 1488 5865 1494
rect 6005 1546 6057 1552
rect 6005 1488 6057 1494
rect 5429 1446 5481 1452
rect 5429 1388 5481 1394
rect 5621 1446 5673 1452
rect 5621 1388 5673 1394
rect 5813 1446 5865 1452
rect 5813 1388 5865 1394
rect 6005 1446 6057 1452
rect 6005 1388 6057 1394
rect 5333 1186 5385 1192
rect 5333 1128 5385 1134
rect 5525 1186 5577 1192
rect 5525 1128 5577 1134
rect 5717 1186 5769 1192
rect 5717 1128 5769 1134
rect 5909 1186 5961 1192
rect 5909 1128 5961 1134
rect 6101 1186 6153 1192
rect 6538 1142 6584 2162
rect 6615 1186 6667 1192
rect 6101 1128 6153 1134
rect 6535 1136 6587 1142
rect 5333 1086 5385 1092
rect 5333 1028 5385 1034
rect 5525 1086 5577 1092
rect 5525 1028 5577 1034
rect 5717 1086 5769 1092
rect 5717 1028 5769 1034
rect 5909 1086 5961 1092
rect 5909 1028 5961 1034
rect 6101 1086 6153 1092
rect 6615 1128 6667 1134
rect 6711 1186 6763 1192
rect 6711 1128 6763 1134
rect 6807 1186 6859 1192
rect 6807 1128 6859 1134
rect 6535 1078 6587 1084
rect 6615 1086 6667 1092
rect 6101 1028 6153 1034
rect 6538 698 6584 1078
rect 6615 1028 6667 1034
rect 6711 1086 6763 1092
rect 6711 1028 6763 1034
rect 6807 1086 6859 1092
rect 6807 1028 6859 1034
rect 4023 692 4826 698
rect 4023 658 4108 692
rect 4142 658 4204 692
rect 4238 658 4300 692
rect 4334 658 4396 692
rect 4430 658 4492 692
rect 4526 658 4588 692
rect 4622 658 4684 692
rect 4718 658 4780 692
rect 4814 658 4826 692
rect 4023 652 4826 658
rect 5256 692 6108 698
rect 5256 658 5390 692
rect 5424 658 5486 692
rect 5520 658 5582 692
rect 5616 658 5678 692
rect 5712 658 5774 692
rect 5808 658 5870 692
rect 5904 658 5966 692
rect 6000 658 6062 692
rect 6096 658 6108 692
rect 5256 652 6108 658
rect 6538 652 6718 698
rect 3971 643 4023 649
rect 877 599 929 605
rect 877 541 929 547
rect 1871 599 1923 605
rect 1871 541 1923 547
rect 3153 599 3205 605
rect 3153 541 3205 547
rect 4435 599 4487 605
rect 4435 541 4487 547
rect 5717 599 5769 605
rect 5717 541 5769 547
rect 6711 599 6763 605
rect 6711 541 6763 547
rect 7339 389 7362 2555
rect 366 366 7362 389
rect 7396 332 7419 2612
rect 309 309 7419 332
<< via1 >>
rect 781 1134 833 1186
rect 877 1134 929 1186
rect 973 1134 1025 1186
rect 2335 2159 2387 2211
rect 1583 1494 1635 1546
rect 1775 1494 1827 1546
rect 1967 1494 2019 1546
rect 2159 1494 2211 1546
rect 1583 1394 1635 1446
rect 1775 1394 1827 1446
rect 1967 1394 2019 1446
rect 2159 1394 2211 1446
rect 781 1034 833 1086
rect 877 1034 929 1086
rect 973 1034 1025 1086
rect 1053 1084 1105 1136
rect 1487 1134 1539 1186
rect 1679 1134 1731 1186
rect 1871 1134 1923 1186
rect 2063 1134 2115 1186
rect 2255 1134 2307 1186
rect 1487 1034 1539 1086
rect 1679 1034 1731 1086
rect 1871 1034 1923 1086
rect 2063 1034 2115 1086
rect 2255 1034 2307 1086
rect 2865 1814 2917 1866
rect 3057 1814 3109 1866
rect 3249 1814 3301 1866
rect 3441 1814 3493 1866
rect 2865 1714 2917 1766
rect 3057 1714 3109 1766
rect 3249 1714 3301 1766
rect 3441 1714 3493 1766
rect 2769 1134 2821 1186
rect 2961 1134 3013 1186
rect 3153 1134 3205 1186
rect 3345 1134 3397 1186
rect 3537 1134 3589 1186
rect 2769 1034 2821 1086
rect 2961 1034 3013 1086
rect 3153 1034 3205 1086
rect 3345 1034 3397 1086
rect 3537 1034 3589 1086
rect 5253 2159 5305 2211
rect 4147 1814 4199 1866
rect 4339 1814 4391 1866
rect 4531 1814 4583 1866
rect 4723 1814 4775 1866
rect 4147 1714 4199 1766
rect 4339 1714 4391 1766
rect 4531 1714 4583 1766
rect 4723 1714 4775 1766
rect 4051 1134 4103 1186
rect 4243 1134 4295 1186
rect 4435 1134 4487 1186
rect 4627 1134 4679 1186
rect 4819 1134 4871 1186
rect 4051 1034 4103 1086
rect 4243 1034 4295 1086
rect 4435 1034 4487 1086
rect 4627 1034 4679 1086
rect 4819 1034 4871 1086
rect 3617 649 3669 701
rect 3971 649 4023 701
rect 5429 1494 5481 1546
rect 5621 1494 5673 1546
rect 5813 1494 5865 1546
rect 6005 1494 6057 1546
rect 5429 1394 5481 1446
rect 5621 1394 5673 1446
rect 5813 1394 5865 1446
rect 6005 1394 6057 1446
rect 5333 1134 5385 1186
rect 5525 1134 5577 1186
rect 5717 1134 5769 1186
rect 5909 1134 5961 1186
rect 6101 1134 6153 1186
rect 5333 1034 5385 1086
rect 5525 1034 5577 1086
rect 5717 1034 5769 1086
rect 5909 1034 5961 1086
rect 6101 1034 6153 1086
rect 6535 1084 6587 1136
rect 6615 1134 6667 1186
rect 6711 1134 6763 1186
rect 6807 1134 6859 1186
rect 6615 1034 6667 1086
rect 6711 1034 6763 1086
rect 6807 1034 6859 1086
rect 877 547 929 599
rect 1871 547 1923 599
rect 3153 547 3205 599
rect 4435 547 4487 599
rect 5717 547 5769 599
rect 6711 547 6763 599
<< metal2 >>
rect 2329 2211 5311 2217
rect 2329 2159 2335 2211
rect 2387 2159 5253 2211
rect 5305 2159 5311 2211
rect 2329 2153 5311 2159
rect 700 1866 6940 1870
rect 700 1814 2865 1866
rect 2917 1814 3057 1866
rect 3109 1814 3249 1866
rect 3301 1814 3441 1866
rect 3493 1814 4147 1866
rect 4199 1814 4339 1866
rect 4391 1814 4531 1866
rect 4583 1814 4723 1866
rect 4775 1814 6940 1866
rect 700 1766 6940 1814
rect 700 1714 2865 1766
rect 2917 1714 3057 1766
rect 3109 1714 3249 1766
rect 3301 1714 3441 1766
rect 3493 1714 4147 1766
rect 4199 1714 4339 1766
rect 4391 1714 4531 1766
rect 4583 1714 4723 1766
rect 4775 1714 6940 1766
rect 700 1710 6940 1714
rect 700 1546 6940 1550
rect 700 1494 1583 1546
rect 1635 1494 1775 1546
rect 1827 1494 1967 1546
rect 2019 1494 2159 1546
rect 2211 1494 5429 1546
rect 5481 1494 5621 1546
rect 5673 1494 5813 1546
rect 5865 1494 6005 1546
rect 6057 1494 6940 1546
rect 700 1446 6940 1494
rect 700 1394 1583 1446
rect 1635 1394 1775 1446
rect 1827 1394 1967 1446
rect 2019 1394 2159 1446
rect 2211 1394 5429 1446
rect 5481 1394 5621 1446
rect 5673 1394 5813 1446
rect 5865 1394 6005 1446
rect 6057 1394 6940 1446
rect 700 1390 6940 1394
rect 700 1186 6940 1190
rect 700 1134 781 1186
rect 833 1134 877 1186
rect 929 1134 973 1186
rect 1025 1136 1487 1186
rect 1025 1134 1053 1136
rect 700 1086 1053 1134
rect 700 1034 781 1086
rect 833 1034 877 1086
rect 929 1034 973 1086
rect 1025 1084 1053 1086
rect 1105 1134 1487 1136
rect 1539 1134 1679 1186
rect 1731 1134 1871 1186
rect 1923 1134 2063 1186
rect 2115 1134 2255 1186
rect 2307 1134 2769 1186
rect 2821 1134 2961 1186
rect 3013 1134 3153 1186
rect 3205 1134 3345 1186
rect 3397 1134 3537 1186
rect 3589 1134 4051 1186
rect 4103 1134 4243 1186
rect 4295 1134 4435 1186
rect 4487 1134 4627 1186
rect 4679 1134 4819 1186
rect 4871 1134 5333 1186
rect 5385 1134 5525 1186
rect 5577 1134 5717 1186
rect 5769 1134 5909 1186
rect 5961 1134 6101 1186
rect 6153 1136 6615 1186
rect 6153 1134 6535 1136
rect 1105 1086 6535 1134
rect 1105 1084 1487 1086
rect 1025 1034 1487 1084
rect 1539 1034 1679 1086
rect 1731 1034 1871 1086
rect 1923 1034 2063 1086
rect 2115 1034 2255 1086
rect 2307 1034 2769 1086
rect 2821 1034 2961 1086
rect 3013 1034 3153 1086
rect 3205 1034 3345 1086
rect 3397 1034 3537 1086
rect 3589 1034 4051 1086
rect 4103 1034 4243 1086
rect 4295 1034 4435 1086
rect 4487 1034 4627 1086
rect 4679 1034 4819 1086
rect 4871 1034 5333 1086
rect 5385 1034 5525 1086
rect 5577 1034 5717 1086
rect 5769 1034 5909 1086
rect 5961 1034 6101 1086
rect 6153 1084 6535 1086
rect 6587 1134 6615 1136
rect 6667 1134 6711 1186
rect 6763 1134 6807 1186
rect 6859 1134 6940 1186
rect 6587 1086 6940 1134
rect 6587 1084 6615 1086
rect 6153 1034 6615 1084
rect 6667 1034 6711 1086
rect 6763 1034 6807 1086
rect 6859 1034 6940 1086
rect 700 1030 6940 1034
rect 871 599 935 1030
rect 871 547 877 599
rect 929 547 935 599
rect 871 541 935 547
rect 1865 599 1929 1030
rect 1865 547 1871 599
rect 1923 547 1929 599
rect 1865 541 1929 547
rect 3147 599 3211 1030
rect 3611 701 4029 707
rect 3611 649 3617 701
rect 3669 649 3971 701
rect 4023 649 4029 701
rect 3611 643 4029 649
rect 3147 547 3153 599
rect 3205 547 3211 599
rect 3147 541 3211 547
rect 4429 599 4493 1030
rect 4429 547 4435 599
rect 4487 547 4493 599
rect 4429 541 4493 547
rect 5711 599 5775 1030
rect 5711 547 5717 599
rect 5769 547 5775 599
rect 5711 541 5775 547
rect 6705 599 6769 1030
rect 6705 547 6711 599
rect 6763 547 6769 599
rect 6705 541 6769 547
use sky130_fd_pr__nfet_01v8_lvt_RN5EMY  MA1
timestamp 1797890100
transform 1 0 1897 0 1 1430
box -551 -910 551 910
use sky130_fd_pr__nfet_01v8_lvt_RN5EMY  MA2
timestamp 1797890100
transform 1 0 5743 0 1 1430
box -551 -910 551 910
use sky130_fd_pr__nfet_01v8_lvt_RN5EMY  MB1
timestamp 1797890100
transform 1 0 3179 0 1 1430
box -551 -910 551 910
use sky130_fd_pr__nfet_01v8_lvt_RN5EMY  MB2
timestamp 1797890100
transform 1 0 4461 0 1 1430
box -551 -910 551 910
use sky130_fd_pr__nfet_01v8_lvt_LEREMG  MD1
timestamp 1797890100
transform 1 0 903 0 1 1430
box -263 -910 263 910
use sky130_fd_pr__nfet_01v8_lvt_LEREMG  MD2
timestamp 1797890100
transform 1 0 6737 0 1 1430
box -263 -910 263 910
<< labels >>
rlabel metal1 309 309 389 389 0 vdd_ring
rlabel metal2 2329 2153 5311 2217 0 inp
port 1 nsew signal bidirectional
rlabel metal2 3611 643 4029 707 0 inn
port 2 nsew signal bidirectional
rlabel metal2 700 1710 6940 1870 0 outp
port 3 nsew signal bidirectional
rlabel metal2 700 1390 6940 1550 0 outn
port 4 nsew signal bidirectional
rlabel metal2 700 1030 6940 1190 0 tail
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 7728 2944
<< end >>
