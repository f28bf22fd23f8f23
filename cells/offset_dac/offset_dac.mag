magic
tech sky130A
magscale 1 2
timestamp 1797473756
<< checkpaint >>
rect -1260 2142 12576 4112
rect -1856 1870 12576 2142
rect -3143 1496 12576 1870
rect -3143 1356 12516 1496
rect -3143 -1260 12576 1356
rect -3143 -1870 3143 -1260
rect -1461 -1992 1461 -1870
<< metal1 >>
rect 0 2830 11316 2852
rect 0 2778 4117 2830
rect 4169 2778 7131 2830
rect 7183 2778 11316 2830
rect 0 2756 11316 2778
rect 5211 2660 5517 2756
rect 4117 2550 4169 2556
rect 4675 2549 4733 2621
rect 4117 2492 4169 2498
rect 4722 2493 4774 2499
rect 4378 2447 4430 2449
rect 4378 2443 4683 2447
rect 4430 2391 4683 2443
rect 4722 2435 4774 2441
rect 5220 2447 5266 2660
rect 5335 2558 5393 2630
rect 6567 2549 6625 2621
rect 7131 2550 7183 2556
rect 4378 2387 4683 2391
rect 5220 2387 5343 2447
rect 5907 2440 5965 2512
rect 6526 2493 6578 2499
rect 7131 2492 7183 2498
rect 6870 2447 6922 2449
rect 6526 2435 6578 2441
rect 6617 2443 6922 2447
rect 6617 2391 6870 2443
rect 5624 2388 5676 2390
rect 4378 2385 4430 2387
rect 5385 2384 5915 2388
rect 3240 2363 3292 2369
rect 296 2314 3240 2360
rect 3292 2314 3662 2360
rect 5385 2332 5624 2384
rect 5676 2332 5915 2384
rect 5385 2328 5915 2332
rect 5957 2328 6080 2388
rect 6617 2387 6922 2391
rect 6870 2385 6922 2387
rect 8008 2363 8060 2369
rect 5624 2326 5676 2328
rect 3240 2305 3292 2311
rect 4822 2288 4874 2294
rect 4675 2239 4822 2285
rect 4874 2239 4880 2285
rect 5624 2279 5676 2285
rect 4822 2230 4874 2236
rect 5335 2230 5624 2276
rect 5676 2230 5965 2276
rect 5624 2221 5676 2227
rect 4117 1851 4169 1857
rect 4551 1816 4857 2183
rect 6034 2174 6080 2328
rect 7638 2314 8008 2360
rect 8060 2314 11004 2360
rect 8008 2305 8060 2311
rect 6426 2288 6478 2294
rect 6420 2239 6426 2285
rect 6478 2239 6625 2285
rect 6426 2230 6478 2236
rect 5783 1816 6089 2174
rect 6443 1816 6749 2183
rect 7131 1851 7183 1857
rect 4117 1793 4169 1799
rect 7131 1793 7183 1799
rect 4534 1763 4586 1769
rect 4528 1714 4534 1760
rect 237 1708 289 1714
rect 237 1650 289 1656
rect 1095 1708 1147 1714
rect 1095 1650 1147 1656
rect 1953 1708 2005 1714
rect 1953 1650 2005 1656
rect 2811 1708 2863 1714
rect 2811 1650 2863 1656
rect 3669 1708 3721 1714
rect 5194 1763 5246 1769
rect 4586 1714 4733 1760
rect 5188 1714 5194 1760
rect 4534 1705 4586 1711
rect 6054 1763 6106 1769
rect 5246 1714 5393 1760
rect 5907 1714 6054 1760
rect 5194 1705 5246 1711
rect 6714 1763 6766 1769
rect 6106 1714 6112 1760
rect 6567 1714 6714 1760
rect 6054 1705 6106 1711
rect 6766 1714 6772 1760
rect 6714 1705 6766 1711
rect 7579 1708 7631 1714
rect 3669 1650 3721 1656
rect 4722 1658 4774 1664
rect 4722 1600 4774 1606
rect 5382 1658 5434 1664
rect 5382 1600 5434 1606
rect 5866 1658 5918 1664
rect 5866 1600 5918 1606
rect 6526 1658 6578 1664
rect 7579 1650 7631 1656
rect 8437 1708 8489 1714
rect 8437 1650 8489 1656
rect 9295 1708 9347 1714
rect 9295 1650 9347 1656
rect 10153 1708 10205 1714
rect 10153 1650 10205 1656
rect 11011 1708 11063 1714
rect 11011 1650 11063 1656
rect 6526 1600 6578 1606
rect 4634 1548 4686 1554
rect 4634 1490 4686 1496
rect 5294 1548 5346 1554
rect 5294 1490 5346 1496
rect 5954 1548 6006 1554
rect 5954 1490 6006 1496
rect 6614 1548 6666 1554
rect 6614 1490 6666 1496
rect 4664 1404 4744 1450
rect 5324 1404 5404 1450
rect 5896 1404 5976 1450
rect 6556 1404 6636 1450
rect 242 1351 294 1357
rect 60 1299 242 1348
rect 1953 1351 2005 1357
rect 294 1299 1953 1348
rect 3664 1351 3716 1357
rect 2005 1299 3664 1348
rect 7584 1351 7636 1357
rect 3716 1299 7584 1348
rect 9295 1351 9347 1357
rect 7636 1299 9295 1348
rect 11006 1351 11058 1357
rect 9347 1299 11006 1348
rect 11058 1299 11256 1348
rect 60 1156 11256 1299
rect 270 1091 470 1156
rect 270 1042 344 1091
rect 396 1042 470 1091
rect 1004 1091 1056 1097
rect 344 1033 396 1039
rect 1004 1033 1056 1039
rect 1664 1091 1716 1097
rect 1664 1033 1716 1039
rect 2324 1091 2376 1097
rect 2324 1033 2376 1039
rect 2984 1091 3036 1097
rect 2984 1033 3036 1039
rect 3644 1091 3696 1097
rect 3644 1033 3696 1039
rect 4304 1091 4356 1097
rect 4304 1033 4356 1039
rect 4964 1091 5016 1097
rect 4964 1033 5016 1039
rect 5624 1091 5676 1097
rect 5624 1033 5676 1039
rect 6284 1091 6336 1097
rect 6284 1033 6336 1039
rect 6944 1091 6996 1097
rect 6944 1033 6996 1039
rect 7604 1091 7656 1097
rect 7604 1033 7656 1039
rect 8264 1091 8316 1097
rect 8264 1033 8316 1039
rect 8924 1091 8976 1097
rect 8924 1033 8976 1039
rect 9584 1091 9636 1097
rect 9584 1033 9636 1039
rect 10244 1091 10296 1097
rect 10830 1091 11030 1156
rect 10830 1042 10904 1091
rect 10244 1033 10296 1039
rect 10956 1042 11030 1091
rect 10904 1033 10956 1039
rect 192 606 11108 666
rect 270 213 470 230
rect 270 161 344 213
rect 396 161 470 213
rect 270 116 470 161
rect 930 116 1130 230
rect 1590 116 1790 230
rect 2250 116 2450 230
rect 2910 116 3110 230
rect 3570 116 3770 230
rect 4230 116 4430 230
rect 4890 116 5090 230
rect 5550 116 5750 230
rect 6210 116 6410 230
rect 6870 116 7070 230
rect 7530 116 7730 230
rect 8190 116 8390 230
rect 8850 116 9050 230
rect 9510 116 9710 230
rect 10170 116 10370 230
rect 10830 213 11030 230
rect 10830 161 10904 213
rect 10956 161 11030 213
rect 10830 116 11030 161
rect 118 96 622 116
rect 778 96 1282 116
rect 1438 96 1942 116
rect 2098 96 2602 116
rect 2758 96 3262 116
rect 3418 96 3922 116
rect 4078 96 4582 116
rect 4738 96 5242 116
rect 5398 96 5902 116
rect 6058 96 6562 116
rect 6718 96 7222 116
rect 7378 96 7882 116
rect 8038 96 8542 116
rect 8698 96 9202 116
rect 9358 96 9862 116
rect 10018 96 10522 116
rect 10678 96 11182 116
rect 0 0 11316 96
<< via1 >>
rect 4117 2778 4169 2830
rect 7131 2778 7183 2830
rect 4117 2498 4169 2550
rect 4378 2391 4430 2443
rect 4722 2441 4774 2493
rect 6526 2441 6578 2493
rect 7131 2498 7183 2550
rect 6870 2391 6922 2443
rect 3240 2311 3292 2363
rect 5624 2332 5676 2384
rect 4822 2236 4874 2288
rect 5624 2227 5676 2279
rect 4117 1799 4169 1851
rect 8008 2311 8060 2363
rect 6426 2236 6478 2288
rect 7131 1799 7183 1851
rect 237 1656 289 1708
rect 1095 1656 1147 1708
rect 1953 1656 2005 1708
rect 2811 1656 2863 1708
rect 3669 1656 3721 1708
rect 4534 1711 4586 1763
rect 5194 1711 5246 1763
rect 6054 1711 6106 1763
rect 6714 1711 6766 1763
rect 4722 1606 4774 1658
rect 5382 1606 5434 1658
rect 5866 1606 5918 1658
rect 6526 1606 6578 1658
rect 7579 1656 7631 1708
rect 8437 1656 8489 1708
rect 9295 1656 9347 1708
rect 10153 1656 10205 1708
rect 11011 1656 11063 1708
rect 4634 1496 4686 1548
rect 5294 1496 5346 1548
rect 5954 1496 6006 1548
rect 6614 1496 6666 1548
rect 242 1299 294 1351
rect 1953 1299 2005 1351
rect 3664 1299 3716 1351
rect 7584 1299 7636 1351
rect 9295 1299 9347 1351
rect 11006 1299 11058 1351
rect 344 1039 396 1091
rect 1004 1039 1056 1091
rect 1664 1039 1716 1091
rect 2324 1039 2376 1091
rect 2984 1039 3036 1091
rect 3644 1039 3696 1091
rect 4304 1039 4356 1091
rect 4964 1039 5016 1091
rect 5624 1039 5676 1091
rect 6284 1039 6336 1091
rect 6944 1039 6996 1091
rect 7604 1039 7656 1091
rect 8264 1039 8316 1091
rect 8924 1039 8976 1091
rect 9584 1039 9636 1091
rect 10244 1039 10296 1091
rect 10904 1039 10956 1091
rect 344 161 396 213
rect 10904 161 10956 213
<< metal2 >>
rect 4111 2830 4175 2836
rect 4111 2778 4117 2830
rect 4169 2778 4175 2830
rect 4111 2550 4175 2778
rect 4111 2498 4117 2550
rect 4169 2498 4175 2550
rect 7125 2830 7189 2836
rect 7125 2778 7131 2830
rect 7183 2778 7189 2830
rect 7125 2550 7189 2778
rect 4111 2492 4175 2498
rect 4716 2493 4780 2499
rect 4372 2443 4436 2449
rect 4372 2391 4378 2443
rect 4430 2391 4436 2443
rect 3234 2363 3298 2369
rect 3234 2311 3240 2363
rect 3292 2311 3298 2363
rect 3234 2023 3298 2311
rect 3234 1967 3238 2023
rect 3294 1967 3298 2023
rect 3234 1955 3298 1967
rect 4111 2023 4175 2035
rect 4111 1967 4115 2023
rect 4171 1967 4175 2023
rect 4111 1851 4175 1967
rect 4372 2023 4436 2391
rect 4716 2441 4722 2493
rect 4774 2441 4780 2493
rect 4372 1967 4376 2023
rect 4432 1967 4436 2023
rect 4372 1955 4436 1967
rect 4111 1799 4117 1851
rect 4169 1799 4175 1851
rect 4111 1793 4175 1799
rect 4528 1763 4592 2035
rect 236 1708 3722 1714
rect 236 1656 237 1708
rect 289 1656 1095 1708
rect 1147 1656 1953 1708
rect 2005 1656 2811 1708
rect 2863 1656 3669 1708
rect 3721 1656 3722 1708
rect 4528 1711 4534 1763
rect 4586 1711 4592 1763
rect 4528 1705 4592 1711
rect 236 1650 3722 1656
rect 236 1351 300 1650
rect 236 1299 242 1351
rect 294 1299 300 1351
rect 236 1293 300 1299
rect 1947 1351 2011 1650
rect 1947 1299 1953 1351
rect 2005 1299 2011 1351
rect 1947 1293 2011 1299
rect 3658 1351 3722 1650
rect 4716 1664 4780 2441
rect 6520 2493 6584 2499
rect 6520 2441 6526 2493
rect 6578 2441 6584 2493
rect 7125 2498 7131 2550
rect 7183 2498 7189 2550
rect 7125 2492 7189 2498
rect 4816 2384 5682 2390
rect 4816 2332 5624 2384
rect 5676 2332 5682 2384
rect 4816 2326 5682 2332
rect 4816 2288 4880 2326
rect 4816 2236 4822 2288
rect 4874 2236 4880 2288
rect 4816 2230 4880 2236
rect 5618 2288 6484 2294
rect 5618 2279 6426 2288
rect 5618 2227 5624 2279
rect 5676 2236 6426 2279
rect 6478 2236 6484 2288
rect 5676 2227 6484 2236
rect 5618 2221 6484 2227
rect 5188 1763 5252 2035
rect 5188 1711 5194 1763
rect 5246 1711 5252 1763
rect 5188 1705 5252 1711
rect 6048 1763 6112 2035
rect 6048 1711 6054 1763
rect 6106 1711 6112 1763
rect 6048 1705 6112 1711
rect 6520 1664 6584 2441
rect 6864 2443 6928 2449
rect 6864 2391 6870 2443
rect 6922 2391 6928 2443
rect 6708 1763 6772 2035
rect 6864 2023 6928 2391
rect 8002 2363 8066 2369
rect 8002 2311 8008 2363
rect 8060 2311 8066 2363
rect 6864 1967 6868 2023
rect 6924 1967 6928 2023
rect 6864 1955 6928 1967
rect 7125 2023 7189 2035
rect 7125 1967 7129 2023
rect 7185 1967 7189 2023
rect 7125 1851 7189 1967
rect 8002 2023 8066 2311
rect 8002 1967 8006 2023
rect 8062 1967 8066 2023
rect 8002 1955 8066 1967
rect 7125 1799 7131 1851
rect 7183 1799 7189 1851
rect 7125 1793 7189 1799
rect 6708 1711 6714 1763
rect 6766 1711 6772 1763
rect 6708 1705 6772 1711
rect 7578 1708 11064 1714
rect 4716 1658 6584 1664
rect 4716 1606 4722 1658
rect 4774 1606 5382 1658
rect 5434 1606 5866 1658
rect 5918 1606 6526 1658
rect 6578 1606 6584 1658
rect 4716 1600 6584 1606
rect 7578 1656 7579 1708
rect 7631 1656 8437 1708
rect 8489 1656 9295 1708
rect 9347 1656 10153 1708
rect 10205 1656 11011 1708
rect 11063 1656 11064 1708
rect 7578 1650 11064 1656
rect 3658 1299 3664 1351
rect 3716 1299 3722 1351
rect 3658 1293 3722 1299
rect 4628 1548 4692 1554
rect 4628 1496 4634 1548
rect 4686 1496 4692 1548
rect 338 1091 402 1097
rect 338 1039 344 1091
rect 396 1039 402 1091
rect 338 213 402 1039
rect 998 1091 1062 1097
rect 998 1039 1004 1091
rect 1056 1039 1062 1091
rect 998 934 1062 1039
rect 998 878 1002 934
rect 1058 878 1062 934
rect 998 866 1062 878
rect 1658 1091 1722 1097
rect 1658 1039 1664 1091
rect 1716 1039 1722 1091
rect 1658 754 1722 1039
rect 2318 1091 2382 1097
rect 2318 1039 2324 1091
rect 2376 1039 2382 1091
rect 2318 934 2382 1039
rect 2318 878 2322 934
rect 2378 878 2382 934
rect 2318 866 2382 878
rect 2978 1091 3042 1097
rect 2978 1039 2984 1091
rect 3036 1039 3042 1091
rect 1658 698 1662 754
rect 1718 698 1722 754
rect 1658 686 1722 698
rect 2978 574 3042 1039
rect 3638 1091 3702 1097
rect 3638 1039 3644 1091
rect 3696 1039 3702 1091
rect 3638 934 3702 1039
rect 3638 878 3642 934
rect 3698 878 3702 934
rect 3638 866 3702 878
rect 4298 1091 4362 1097
rect 4298 1039 4304 1091
rect 4356 1039 4362 1091
rect 4298 754 4362 1039
rect 4298 698 4302 754
rect 4358 698 4362 754
rect 4298 686 4362 698
rect 2978 518 2982 574
rect 3038 518 3042 574
rect 2978 506 3042 518
rect 4628 394 4692 1496
rect 5288 1548 5352 1554
rect 5288 1496 5294 1548
rect 5346 1496 5352 1548
rect 4958 1091 5022 1097
rect 4958 1039 4964 1091
rect 5016 1039 5022 1091
rect 4958 934 5022 1039
rect 4958 878 4962 934
rect 5018 878 5022 934
rect 4958 866 5022 878
rect 5288 574 5352 1496
rect 5948 1548 6012 1554
rect 5948 1496 5954 1548
rect 6006 1496 6012 1548
rect 5288 518 5292 574
rect 5348 518 5352 574
rect 5288 506 5352 518
rect 5618 1091 5682 1097
rect 5618 1039 5624 1091
rect 5676 1039 5682 1091
rect 4628 338 4632 394
rect 4688 338 4692 394
rect 4628 326 4692 338
rect 5618 394 5682 1039
rect 5948 754 6012 1496
rect 6608 1548 6672 1554
rect 6608 1496 6614 1548
rect 6666 1496 6672 1548
rect 6278 1091 6342 1097
rect 6278 1039 6284 1091
rect 6336 1039 6342 1091
rect 6278 934 6342 1039
rect 6278 878 6282 934
rect 6338 878 6342 934
rect 6278 866 6342 878
rect 6608 934 6672 1496
rect 7578 1351 7642 1650
rect 7578 1299 7584 1351
rect 7636 1299 7642 1351
rect 7578 1293 7642 1299
rect 9289 1351 9353 1650
rect 9289 1299 9295 1351
rect 9347 1299 9353 1351
rect 9289 1293 9353 1299
rect 11000 1351 11064 1650
rect 11000 1299 11006 1351
rect 11058 1299 11064 1351
rect 11000 1293 11064 1299
rect 6608 878 6612 934
rect 6668 878 6672 934
rect 6608 866 6672 878
rect 6938 1091 7002 1097
rect 6938 1039 6944 1091
rect 6996 1039 7002 1091
rect 5948 698 5952 754
rect 6008 698 6012 754
rect 5948 686 6012 698
rect 6938 754 7002 1039
rect 7598 1091 7662 1097
rect 7598 1039 7604 1091
rect 7656 1039 7662 1091
rect 7598 934 7662 1039
rect 7598 878 7602 934
rect 7658 878 7662 934
rect 7598 866 7662 878
rect 8258 1091 8322 1097
rect 8258 1039 8264 1091
rect 8316 1039 8322 1091
rect 6938 698 6942 754
rect 6998 698 7002 754
rect 6938 686 7002 698
rect 8258 574 8322 1039
rect 8918 1091 8982 1097
rect 8918 1039 8924 1091
rect 8976 1039 8982 1091
rect 8918 934 8982 1039
rect 8918 878 8922 934
rect 8978 878 8982 934
rect 8918 866 8982 878
rect 9578 1091 9642 1097
rect 9578 1039 9584 1091
rect 9636 1039 9642 1091
rect 9578 754 9642 1039
rect 10238 1091 10302 1097
rect 10238 1039 10244 1091
rect 10296 1039 10302 1091
rect 10238 934 10302 1039
rect 10238 878 10242 934
rect 10298 878 10302 934
rect 10238 866 10302 878
rect 10898 1091 10962 1097
rect 10898 1039 10904 1091
rect 10956 1039 10962 1091
rect 9578 698 9582 754
rect 9638 698 9642 754
rect 9578 686 9642 698
rect 8258 518 8262 574
rect 8318 518 8322 574
rect 8258 506 8322 518
rect 5618 338 5622 394
rect 5678 338 5682 394
rect 5618 326 5682 338
rect 338 161 344 213
rect 396 161 402 213
rect 338 155 402 161
rect 10898 213 10962 1039
rect 10898 161 10904 213
rect 10956 161 10962 213
rect 10898 155 10962 161
<< via2 >>
rect 3238 1967 3294 2023
rect 4115 1967 4171 2023
rect 4376 1967 4432 2023
rect 6868 1967 6924 2023
rect 7129 1967 7185 2023
rect 8006 1967 8062 2023
rect 1002 878 1058 934
rect 2322 878 2378 934
rect 1662 698 1718 754
rect 3642 878 3698 934
rect 4302 698 4358 754
rect 2982 518 3038 574
rect 4962 878 5018 934
rect 5292 518 5348 574
rect 4632 338 4688 394
rect 6282 878 6338 934
rect 6612 878 6668 934
rect 5952 698 6008 754
rect 7602 878 7658 934
rect 6942 698 6998 754
rect 8922 878 8978 934
rect 10242 878 10298 934
rect 9582 698 9638 754
rect 8262 518 8318 574
rect 5622 338 5678 394
<< metal3 >>
rect 3216 2023 4454 2045
rect 3216 1967 3238 2023
rect 3294 1967 4115 2023
rect 4171 1967 4376 2023
rect 4432 1967 4454 2023
rect 3216 1945 4454 1967
rect 6846 2023 8084 2045
rect 6846 1967 6868 2023
rect 6924 1967 7129 2023
rect 7185 1967 8006 2023
rect 8062 1967 8084 2023
rect 6846 1945 8084 1967
rect 970 934 10330 956
rect 970 878 1002 934
rect 1058 878 2322 934
rect 2378 878 3642 934
rect 3698 878 4962 934
rect 5018 878 6282 934
rect 6338 878 6612 934
rect 6668 878 7602 934
rect 7658 878 8922 934
rect 8978 878 10242 934
rect 10298 878 10330 934
rect 970 856 10330 878
rect 970 754 10330 776
rect 970 698 1662 754
rect 1718 698 4302 754
rect 4358 698 5952 754
rect 6008 698 6942 754
rect 6998 698 9582 754
rect 9638 698 10330 754
rect 970 676 10330 698
rect 970 574 10330 596
rect 970 518 2982 574
rect 3038 518 5292 574
rect 5348 518 8262 574
rect 8318 518 10330 574
rect 970 496 10330 518
rect 970 394 10330 416
rect 970 338 4632 394
rect 4688 338 5622 394
rect 5678 338 10330 394
rect 970 316 10330 338
use sky130_fd_pr__nfet_01v8_2LS4F6  CN
timestamp 1797473756
transform 1 0 9321 0 1 1882
box -1883 -610 1883 610
use sky130_fd_pr__nfet_01v8_2LS4F6  CP
timestamp 1797473756
transform 1 0 1979 0 1 1882
box -1883 -610 1883 610
use sky130_fd_pr__nfet_01v8_AZ4ERN  IN
timestamp 1797473756
transform 1 0 5936 0 1 2358
box -211 -260 211 260
use sky130_fd_pr__pfet_01v8_E3S8ZT  IP
timestamp 1797473756
transform 1 0 5364 0 1 2417
box -211 -319 211 319
use sky130_fd_pr__nfet_01v8_QLRK3U  MN
timestamp 1797473756
transform 1 0 6596 0 1 2417
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_QLRK3U  MP
timestamp 1797473756
transform 1 0 4704 0 1 2417
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_2SQWFE  MS0
timestamp 1797473756
transform 1 0 4704 0 1 1582
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_2SQWFE  MS1
timestamp 1797473756
transform 1 0 5364 0 1 1582
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_2SQWFE  MS2
timestamp 1797473756
transform 1 0 5936 0 1 1582
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_2SQWFE  MS3
timestamp 1797473756
transform 1 0 6596 0 1 1582
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU0
timestamp 1797473756
transform 0 1 370 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU1
timestamp 1797473756
transform 0 1 1030 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU2
timestamp 1797473756
transform 0 1 1690 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU3
timestamp 1797473756
transform 0 1 2350 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU4
timestamp 1797473756
transform 0 1 3010 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU5
timestamp 1797473756
transform 0 1 3670 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU6
timestamp 1797473756
transform 0 1 4330 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU7
timestamp 1797473756
transform 0 1 4990 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU8
timestamp 1797473756
transform 0 1 5650 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU9
timestamp 1797473756
transform 0 1 6310 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU10
timestamp 1797473756
transform 0 1 6970 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU11
timestamp 1797473756
transform 0 1 7630 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU12
timestamp 1797473756
transform 0 1 8290 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU13
timestamp 1797473756
transform 0 1 8950 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU14
timestamp 1797473756
transform 0 1 9610 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU15
timestamp 1797473756
transform 0 1 10270 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__nfet_01v8_lvt_P24Z7M  MU16
timestamp 1797473756
transform 0 1 10930 -1 0 636
box -596 -310 596 310
use sky130_fd_pr__res_high_po_0p35_ZXGDD8  RN
timestamp 1797473756
transform 1 0 7157 0 1 2004
box -201 -732 201 732
use sky130_fd_pr__res_high_po_0p35_ZXGDD8  RP
timestamp 1797473756
transform 1 0 4143 0 1 2004
box -201 -732 201 732
<< labels >>
rlabel metal1 0 0 11316 96 0 vss
port 10 nsew power bidirectional
rlabel metal1 0 2756 11316 2852 0 vdd
port 9 nsew power bidirectional
rlabel metal2 4528 1705 4592 2035 0 o0
port 2 nsew signal bidirectional
rlabel metal2 5188 1705 5252 2035 0 o1
port 3 nsew signal bidirectional
rlabel metal2 6048 1705 6112 2035 0 o2
port 4 nsew signal bidirectional
rlabel metal2 6708 1705 6772 2035 0 o3
port 5 nsew signal bidirectional
rlabel metal1 192 606 11108 666 0 vmb
port 1 nsew signal bidirectional
rlabel metal2 5618 2221 6484 2294 0 os
port 6 nsew signal bidirectional
rlabel metal3 3216 1945 4454 2045 0 sp
port 7 nsew signal bidirectional
rlabel metal3 6846 1945 8084 2045 0 sn
port 8 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 11316 2852
<< end >>
