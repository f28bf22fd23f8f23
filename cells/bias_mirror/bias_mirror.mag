magic
tech sky130A
magscale 1 2
timestamp 1797922474
<< checkpaint >>
rect -1260 5898 36496 8514
rect -1160 5676 36215 5898
rect -1160 2970 36197 5676
rect -1751 2670 36197 2970
rect -8291 1656 36197 2670
rect -8291 1434 36215 1656
rect -8291 -1182 36496 1434
rect -8291 -2670 8291 -1182
rect -1751 -2970 1751 -2670
<< dnwell >>
rect 31040 2272 33508 4760
<< nwell >>
rect 30960 4554 33588 4840
rect 30960 2478 31246 4554
rect 32252 2478 32452 4554
rect 33302 2478 33588 4554
rect 30960 2192 33588 2478
<< nsubdiff >>
rect 31043 4714 33505 4757
rect 31043 2318 31086 4714
rect 31120 4637 33428 4680
rect 31120 2395 31163 4637
rect 33385 2395 33428 4637
rect 31120 2352 33428 2395
rect 33462 2318 33505 4714
rect 31043 2275 33505 2318
<< nsubdiffcont >>
rect 31086 4680 33462 4714
rect 31086 2352 31120 4680
rect 33428 2352 33462 4680
rect 31086 2318 33462 2352
<< locali >>
rect 31063 4714 33485 4737
rect 31063 2318 31086 4714
rect 31120 4657 33428 4680
rect 31120 2375 31143 4657
rect 33405 2375 33428 4657
rect 31120 2352 33428 2375
rect 33462 2318 33485 4714
rect 31063 2295 33485 2318
<< viali >>
rect 31086 4680 33462 4714
rect 31086 2352 31120 4680
rect 33428 2352 33462 4680
rect 31086 2318 33462 2352
<< metal1 >>
rect 0 7232 35236 7254
rect 0 7180 369 7232
rect 421 7180 10659 7232
rect 10711 7180 11401 7232
rect 11453 7180 12271 7232
rect 12323 7180 31315 7232
rect 31367 7180 31607 7232
rect 31659 7180 35236 7232
rect 0 7158 35236 7180
rect 158 4659 632 7158
rect 1890 4708 1942 4714
rect 1028 4659 1890 4705
rect 1942 4659 1948 4705
rect 1890 4650 1942 4656
rect 300 4557 626 4603
rect 1170 4557 1752 4603
rect 369 4042 421 4048
rect 369 3984 421 3990
rect 241 3042 293 3048
rect 241 2984 293 2990
rect 497 3042 549 3048
rect 497 2984 549 2990
rect 141 2478 193 2484
rect 135 2429 141 2475
rect 580 2475 626 4557
rect 1239 4042 1291 4048
rect 1239 3984 1291 3990
rect 1495 4042 1547 4048
rect 1495 3984 1547 3990
rect 1111 3042 1163 3048
rect 1111 2984 1163 2990
rect 1367 3042 1419 3048
rect 1367 2984 1419 2990
rect 1623 3042 1675 3048
rect 1623 2984 1675 2990
rect 1011 2478 1063 2484
rect 193 2429 626 2475
rect 1005 2429 1011 2475
rect 141 2420 193 2426
rect 1706 2475 1752 4557
rect 2137 4097 2189 4103
rect 2131 4048 2137 4094
rect 3067 4097 3119 4103
rect 2189 4048 2682 4094
rect 3061 4048 3067 4094
rect 2137 4039 2189 4045
rect 2395 3792 2447 3798
rect 2395 3734 2447 3740
rect 2237 3292 2289 3298
rect 2237 3234 2289 3240
rect 2553 3292 2605 3298
rect 2553 3234 2605 3240
rect 2636 2984 2682 4048
rect 3997 4097 4049 4103
rect 3119 4048 3612 4094
rect 3991 4048 3997 4094
rect 3067 4039 3119 4045
rect 3325 3792 3377 3798
rect 3325 3734 3377 3740
rect 3167 3292 3219 3298
rect 3167 3234 3219 3240
rect 3483 3292 3535 3298
rect 3483 3234 3535 3240
rect 3566 2984 3612 4048
rect 4927 4097 4979 4103
rect 4049 4048 4542 4094
rect 4921 4048 4927 4094
rect 3997 4039 4049 4045
rect 4255 3792 4307 3798
rect 4255 3734 4307 3740
rect 4097 3292 4149 3298
rect 4097 3234 4149 3240
rect 4413 3292 4465 3298
rect 4413 3234 4465 3240
rect 4496 2984 4542 4048
rect 4979 4048 6872 4094
rect 4927 4039 4979 4045
rect 5885 3792 5937 3798
rect 5885 3734 5937 3740
rect 5027 3292 5079 3298
rect 5027 3234 5079 3240
rect 6743 3292 6795 3298
rect 6743 3234 6795 3240
rect 6826 2984 6872 4048
rect 7257 3697 7309 3703
rect 7251 3648 7257 3694
rect 8129 3697 8181 3703
rect 8918 3701 10794 7158
rect 11190 4659 11664 7158
rect 12060 4659 12534 7158
rect 14811 5097 14863 5103
rect 14805 5048 14811 5094
rect 14863 5048 15688 5094
rect 14811 5039 14863 5045
rect 13792 4708 13844 4714
rect 12930 4659 13792 4705
rect 13844 4659 13850 4705
rect 13792 4650 13844 4656
rect 11332 4557 11658 4603
rect 12202 4557 12528 4603
rect 13072 4557 13654 4603
rect 11401 4042 11453 4048
rect 11401 3984 11453 3990
rect 7309 3648 7744 3694
rect 8123 3648 8129 3694
rect 7257 3639 7309 3645
rect 7357 3542 7409 3548
rect 7357 3484 7409 3490
rect 7615 3542 7667 3548
rect 7615 3484 7667 3490
rect 7698 3384 7744 3648
rect 8181 3648 8516 3694
rect 8129 3639 8181 3645
rect 8387 3592 8439 3598
rect 8387 3534 8439 3540
rect 8229 3492 8281 3498
rect 8229 3434 8281 3440
rect 8470 3384 8516 3648
rect 9060 3599 10788 3645
rect 9001 3542 9053 3548
rect 9001 3484 9053 3490
rect 10659 3542 10711 3548
rect 10659 3484 10711 3490
rect 8901 3436 8953 3442
rect 8895 3387 8901 3433
rect 7416 3338 7744 3384
rect 8288 3338 8516 3384
rect 10742 3433 10788 3599
rect 8953 3387 10788 3433
rect 8901 3378 8953 3384
rect 2296 2938 2682 2984
rect 3226 2938 3612 2984
rect 4156 2938 4542 2984
rect 5086 2938 6872 2984
rect 1063 2429 1752 2475
rect 1011 2420 1063 2426
rect 2154 174 2688 2882
rect 3084 174 3618 2882
rect 4014 174 4548 2882
rect 4944 174 6878 2882
rect 7274 174 7750 3282
rect 8146 174 8522 3282
rect 11273 3042 11325 3048
rect 11273 2984 11325 2990
rect 11529 3042 11581 3048
rect 11529 2984 11581 2990
rect 11173 2478 11225 2484
rect 11167 2429 11173 2475
rect 11612 2475 11658 4557
rect 12271 4042 12323 4048
rect 12271 3984 12323 3990
rect 12143 3042 12195 3048
rect 12143 2984 12195 2990
rect 12399 3042 12451 3048
rect 12399 2984 12451 2990
rect 12043 2478 12095 2484
rect 11225 2429 11658 2475
rect 12037 2429 12043 2475
rect 11173 2420 11225 2426
rect 12482 2475 12528 4557
rect 13141 4042 13193 4048
rect 13141 3984 13193 3990
rect 13397 4042 13449 4048
rect 13397 3984 13449 3990
rect 13013 3042 13065 3048
rect 13013 2984 13065 2990
rect 13269 3042 13321 3048
rect 13269 2984 13321 2990
rect 13525 3042 13577 3048
rect 13525 2984 13577 2990
rect 12913 2478 12965 2484
rect 12095 2429 12528 2475
rect 12907 2429 12913 2475
rect 12043 2420 12095 2426
rect 13608 2475 13654 4557
rect 15019 4292 15071 4298
rect 15019 4234 15071 4240
rect 15235 4292 15287 4298
rect 15235 4234 15287 4240
rect 15451 4292 15503 4298
rect 15451 4234 15503 4240
rect 14039 3797 14091 3803
rect 14033 3748 14039 3794
rect 14091 3748 14426 3794
rect 14039 3739 14091 3745
rect 14297 3592 14349 3598
rect 14297 3534 14349 3540
rect 14139 3492 14191 3498
rect 14139 3434 14191 3440
rect 14380 3284 14426 3748
rect 14198 3238 14426 3284
rect 12965 2429 13654 2475
rect 12913 2420 12965 2426
rect 14056 174 14432 3182
rect 14911 2792 14963 2798
rect 14911 2734 14963 2740
rect 15127 2792 15179 2798
rect 15127 2734 15179 2740
rect 15343 2792 15395 2798
rect 15343 2734 15395 2740
rect 15559 2792 15611 2798
rect 15559 2734 15611 2740
rect 15642 1984 15688 5048
rect 16073 4797 16125 4803
rect 16067 4748 16073 4794
rect 16125 4748 30030 4794
rect 16073 4739 16125 4745
rect 17031 4142 17083 4148
rect 17031 4084 17083 4090
rect 18747 4142 18799 4148
rect 18747 4084 18799 4090
rect 20463 4142 20515 4148
rect 20463 4084 20515 4090
rect 22179 4142 22231 4148
rect 22179 4084 22231 4090
rect 23895 4142 23947 4148
rect 23895 4084 23947 4090
rect 25611 4142 25663 4148
rect 25611 4084 25663 4090
rect 27327 4142 27379 4148
rect 27327 4084 27379 4090
rect 29043 4142 29095 4148
rect 29043 4084 29095 4090
rect 16173 2942 16225 2948
rect 16173 2884 16225 2890
rect 17889 2942 17941 2948
rect 17889 2884 17941 2890
rect 19605 2942 19657 2948
rect 19605 2884 19657 2890
rect 21321 2942 21373 2948
rect 21321 2884 21373 2890
rect 23037 2942 23089 2948
rect 23037 2884 23089 2890
rect 24753 2942 24805 2948
rect 24753 2884 24805 2890
rect 26469 2942 26521 2948
rect 26469 2884 26521 2890
rect 28185 2942 28237 2948
rect 28185 2884 28237 2890
rect 29901 2942 29953 2948
rect 29901 2884 29953 2890
rect 29984 2284 30030 4748
rect 31063 4737 31143 7158
rect 31063 4714 33485 4737
rect 31063 2318 31086 4714
rect 31120 4657 33428 4680
rect 31120 2375 31143 4657
rect 33208 4499 33260 4505
rect 32770 4450 33208 4496
rect 33260 4450 33266 4496
rect 33208 4441 33260 4447
rect 32066 4399 32118 4405
rect 31332 4350 32066 4396
rect 32118 4350 32124 4396
rect 32894 4348 33070 4394
rect 32066 4341 32118 4347
rect 31556 4248 31928 4294
rect 31511 3892 31563 3898
rect 31511 3834 31563 3840
rect 31703 3892 31755 3898
rect 31703 3834 31755 3840
rect 31415 3192 31467 3198
rect 31415 3134 31467 3140
rect 31607 3192 31659 3198
rect 31607 3134 31659 3140
rect 31799 3192 31851 3198
rect 31799 3134 31851 3140
rect 31315 2787 31367 2793
rect 31309 2738 31315 2784
rect 31882 2784 31928 4248
rect 32941 3592 32993 3598
rect 32941 3534 32993 3540
rect 32853 3492 32905 3498
rect 32853 3434 32905 3440
rect 31367 2738 31928 2784
rect 31315 2729 31367 2735
rect 32753 2687 32805 2693
rect 32747 2638 32753 2684
rect 33024 2684 33070 4348
rect 32805 2638 33070 2684
rect 32753 2629 32805 2635
rect 33405 2375 33428 4657
rect 31120 2352 33428 2375
rect 33462 2318 33485 4714
rect 31063 2295 33485 2318
rect 16232 2238 30030 2284
rect 14962 1938 15688 1984
rect 14828 174 15694 1882
rect 16090 174 30036 2182
rect 0 152 35236 174
rect 0 100 2242 152
rect 2294 100 3172 152
rect 3224 100 4102 152
rect 4154 100 5032 152
rect 5084 100 7357 152
rect 7409 100 8229 152
rect 8281 100 14139 152
rect 14191 100 14916 152
rect 14968 100 16178 152
rect 16230 100 34739 152
rect 34791 100 35236 152
rect 0 78 35236 100
<< via1 >>
rect 369 7180 421 7232
rect 10659 7180 10711 7232
rect 11401 7180 11453 7232
rect 12271 7180 12323 7232
rect 31315 7180 31367 7232
rect 31607 7180 31659 7232
rect 1890 4656 1942 4708
rect 369 3990 421 4042
rect 241 2990 293 3042
rect 497 2990 549 3042
rect 141 2426 193 2478
rect 1239 3990 1291 4042
rect 1495 3990 1547 4042
rect 1111 2990 1163 3042
rect 1367 2990 1419 3042
rect 1623 2990 1675 3042
rect 1011 2426 1063 2478
rect 2137 4045 2189 4097
rect 2395 3740 2447 3792
rect 2237 3240 2289 3292
rect 2553 3240 2605 3292
rect 3067 4045 3119 4097
rect 3325 3740 3377 3792
rect 3167 3240 3219 3292
rect 3483 3240 3535 3292
rect 3997 4045 4049 4097
rect 4255 3740 4307 3792
rect 4097 3240 4149 3292
rect 4413 3240 4465 3292
rect 4927 4045 4979 4097
rect 5885 3740 5937 3792
rect 5027 3240 5079 3292
rect 6743 3240 6795 3292
rect 7257 3645 7309 3697
rect 14811 5045 14863 5097
rect 13792 4656 13844 4708
rect 11401 3990 11453 4042
rect 7357 3490 7409 3542
rect 7615 3490 7667 3542
rect 8129 3645 8181 3697
rect 8387 3540 8439 3592
rect 8229 3440 8281 3492
rect 9001 3490 9053 3542
rect 10659 3490 10711 3542
rect 8901 3384 8953 3436
rect 11273 2990 11325 3042
rect 11529 2990 11581 3042
rect 11173 2426 11225 2478
rect 12271 3990 12323 4042
rect 12143 2990 12195 3042
rect 12399 2990 12451 3042
rect 12043 2426 12095 2478
rect 13141 3990 13193 4042
rect 13397 3990 13449 4042
rect 13013 2990 13065 3042
rect 13269 2990 13321 3042
rect 13525 2990 13577 3042
rect 12913 2426 12965 2478
rect 15019 4240 15071 4292
rect 15235 4240 15287 4292
rect 15451 4240 15503 4292
rect 14039 3745 14091 3797
rect 14297 3540 14349 3592
rect 14139 3440 14191 3492
rect 14911 2740 14963 2792
rect 15127 2740 15179 2792
rect 15343 2740 15395 2792
rect 15559 2740 15611 2792
rect 16073 4745 16125 4797
rect 17031 4090 17083 4142
rect 18747 4090 18799 4142
rect 20463 4090 20515 4142
rect 22179 4090 22231 4142
rect 23895 4090 23947 4142
rect 25611 4090 25663 4142
rect 27327 4090 27379 4142
rect 29043 4090 29095 4142
rect 16173 2890 16225 2942
rect 17889 2890 17941 2942
rect 19605 2890 19657 2942
rect 21321 2890 21373 2942
rect 23037 2890 23089 2942
rect 24753 2890 24805 2942
rect 26469 2890 26521 2942
rect 28185 2890 28237 2942
rect 29901 2890 29953 2942
rect 33208 4447 33260 4499
rect 32066 4347 32118 4399
rect 31511 3840 31563 3892
rect 31703 3840 31755 3892
rect 31415 3140 31467 3192
rect 31607 3140 31659 3192
rect 31799 3140 31851 3192
rect 31315 2735 31367 2787
rect 32941 3540 32993 3592
rect 32853 3440 32905 3492
rect 32753 2635 32805 2687
rect 2242 100 2294 152
rect 3172 100 3224 152
rect 4102 100 4154 152
rect 5032 100 5084 152
rect 7357 100 7409 152
rect 8229 100 8281 152
rect 14139 100 14191 152
rect 14916 100 14968 152
rect 16178 100 16230 152
rect 34739 100 34791 152
<< metal2 >>
rect 363 7232 427 7238
rect 363 7180 369 7232
rect 421 7180 427 7232
rect 135 6294 199 6306
rect 135 6238 139 6294
rect 195 6238 199 6294
rect 135 2478 199 6238
rect 363 4048 427 7180
rect 10653 7232 10717 7238
rect 10653 7180 10659 7232
rect 10711 7180 10717 7232
rect 5879 6834 5943 6846
rect 5879 6778 5883 6834
rect 5939 6778 5943 6834
rect 2131 6654 2195 6666
rect 2131 6598 2135 6654
rect 2191 6598 2195 6654
rect 1361 6294 1425 6306
rect 1361 6238 1365 6294
rect 1421 6238 1425 6294
rect 1005 5394 1069 5406
rect 1005 5338 1009 5394
rect 1065 5338 1069 5394
rect 240 4042 550 4048
rect 240 3990 369 4042
rect 421 3990 550 4042
rect 240 3984 550 3990
rect 135 2426 141 2478
rect 193 2426 199 2478
rect 135 2420 199 2426
rect 240 3042 550 3048
rect 240 2990 241 3042
rect 293 2990 497 3042
rect 549 2990 550 3042
rect 240 2984 550 2990
rect 240 1634 304 2984
rect 1005 2478 1069 5338
rect 1361 4048 1425 6238
rect 1884 6294 1948 6306
rect 1884 6238 1888 6294
rect 1944 6238 1948 6294
rect 1884 4708 1948 6238
rect 1884 4656 1890 4708
rect 1942 4656 1948 4708
rect 1884 4650 1948 4656
rect 2131 4097 2195 6598
rect 3061 6654 3125 6666
rect 3061 6598 3065 6654
rect 3121 6598 3125 6654
rect 1110 4042 1676 4048
rect 1110 3990 1239 4042
rect 1291 3990 1495 4042
rect 1547 3990 1676 4042
rect 2131 4045 2137 4097
rect 2189 4045 2195 4097
rect 2131 4039 2195 4045
rect 2389 5394 2453 5406
rect 2389 5338 2393 5394
rect 2449 5338 2453 5394
rect 1110 3984 1676 3990
rect 2389 3798 2453 5338
rect 3061 4097 3125 6598
rect 3061 4045 3067 4097
rect 3119 4045 3125 4097
rect 3061 4039 3125 4045
rect 3319 6654 3383 6666
rect 3319 6598 3323 6654
rect 3379 6598 3383 6654
rect 3319 3798 3383 6598
rect 3991 6654 4055 6666
rect 3991 6598 3995 6654
rect 4051 6598 4055 6654
rect 3991 4097 4055 6598
rect 3991 4045 3997 4097
rect 4049 4045 4055 4097
rect 3991 4039 4055 4045
rect 4249 6114 4313 6126
rect 4249 6058 4253 6114
rect 4309 6058 4313 6114
rect 4249 3798 4313 6058
rect 4921 5394 4985 5406
rect 4921 5338 4925 5394
rect 4981 5338 4985 5394
rect 4921 4097 4985 5338
rect 4921 4045 4927 4097
rect 4979 4045 4985 4097
rect 4921 4039 4985 4045
rect 5879 3798 5943 6778
rect 8895 6834 8959 6846
rect 8895 6778 8899 6834
rect 8955 6778 8959 6834
rect 7251 6654 7315 6666
rect 7251 6598 7255 6654
rect 7311 6598 7315 6654
rect 2236 3792 2606 3798
rect 2236 3740 2395 3792
rect 2447 3740 2606 3792
rect 2236 3734 2606 3740
rect 3166 3792 3536 3798
rect 3166 3740 3325 3792
rect 3377 3740 3536 3792
rect 3166 3734 3536 3740
rect 4096 3792 4466 3798
rect 4096 3740 4255 3792
rect 4307 3740 4466 3792
rect 4096 3734 4466 3740
rect 5026 3792 6796 3798
rect 5026 3740 5885 3792
rect 5937 3740 6796 3792
rect 5026 3734 6796 3740
rect 7251 3697 7315 6598
rect 7251 3645 7257 3697
rect 7309 3645 7315 3697
rect 7251 3639 7315 3645
rect 7609 5754 7673 5766
rect 7609 5698 7613 5754
rect 7669 5698 7673 5754
rect 7351 3542 7415 3548
rect 7351 3490 7357 3542
rect 7409 3490 7415 3542
rect 2236 3292 2606 3298
rect 2236 3240 2237 3292
rect 2289 3240 2553 3292
rect 2605 3240 2606 3292
rect 2236 3234 2606 3240
rect 3166 3292 3536 3298
rect 3166 3240 3167 3292
rect 3219 3240 3483 3292
rect 3535 3240 3536 3292
rect 3166 3234 3536 3240
rect 4096 3292 4466 3298
rect 4096 3240 4097 3292
rect 4149 3240 4413 3292
rect 4465 3240 4466 3292
rect 4096 3234 4466 3240
rect 5026 3292 6796 3298
rect 5026 3240 5027 3292
rect 5079 3240 6743 3292
rect 6795 3240 6796 3292
rect 5026 3234 6796 3240
rect 1005 2426 1011 2478
rect 1063 2426 1069 2478
rect 1005 2420 1069 2426
rect 1110 3042 1676 3048
rect 1110 2990 1111 3042
rect 1163 2990 1367 3042
rect 1419 2990 1623 3042
rect 1675 2990 1676 3042
rect 1110 2984 1676 2990
rect 240 1578 244 1634
rect 300 1578 304 1634
rect 240 1566 304 1578
rect 1110 554 1174 2984
rect 1110 498 1114 554
rect 1170 498 1174 554
rect 1110 486 1174 498
rect 2236 152 2300 3234
rect 2236 100 2242 152
rect 2294 100 2300 152
rect 2236 94 2300 100
rect 3166 152 3230 3234
rect 3166 100 3172 152
rect 3224 100 3230 152
rect 3166 94 3230 100
rect 4096 152 4160 3234
rect 4096 100 4102 152
rect 4154 100 4160 152
rect 4096 94 4160 100
rect 5026 152 5090 3234
rect 5026 100 5032 152
rect 5084 100 5090 152
rect 5026 94 5090 100
rect 7351 152 7415 3490
rect 7609 3542 7673 5698
rect 8123 5754 8187 5766
rect 8123 5698 8127 5754
rect 8183 5698 8187 5754
rect 8123 3697 8187 5698
rect 8123 3645 8129 3697
rect 8181 3645 8187 3697
rect 8123 3639 8187 3645
rect 8381 5394 8445 5406
rect 8381 5338 8385 5394
rect 8441 5338 8445 5394
rect 7609 3490 7615 3542
rect 7667 3490 7673 3542
rect 8381 3592 8445 5338
rect 8381 3540 8387 3592
rect 8439 3540 8445 3592
rect 8381 3534 8445 3540
rect 7609 3484 7673 3490
rect 8223 3492 8287 3498
rect 7351 100 7357 152
rect 7409 100 7415 152
rect 7351 94 7415 100
rect 8223 3440 8229 3492
rect 8281 3440 8287 3492
rect 8223 152 8287 3440
rect 8895 3436 8959 6778
rect 8895 3384 8901 3436
rect 8953 3384 8959 3436
rect 8895 3378 8959 3384
rect 8995 3542 9059 3548
rect 8995 3490 9001 3542
rect 9053 3490 9059 3542
rect 8995 1274 9059 3490
rect 10653 3542 10717 7180
rect 11395 7232 11459 7238
rect 11395 7180 11401 7232
rect 11453 7180 11459 7232
rect 10653 3490 10659 3542
rect 10711 3490 10717 3542
rect 10653 3484 10717 3490
rect 11167 6114 11231 6126
rect 11167 6058 11171 6114
rect 11227 6058 11231 6114
rect 11167 2478 11231 6058
rect 11395 4048 11459 7180
rect 12265 7232 12329 7238
rect 12265 7180 12271 7232
rect 12323 7180 12329 7232
rect 12037 6114 12101 6126
rect 12037 6058 12041 6114
rect 12097 6058 12101 6114
rect 11272 4042 11582 4048
rect 11272 3990 11401 4042
rect 11453 3990 11582 4042
rect 11272 3984 11582 3990
rect 11167 2426 11173 2478
rect 11225 2426 11231 2478
rect 11167 2420 11231 2426
rect 11272 3042 11582 3048
rect 11272 2990 11273 3042
rect 11325 2990 11529 3042
rect 11581 2990 11582 3042
rect 11272 2984 11582 2990
rect 8995 1218 8999 1274
rect 9055 1218 9059 1274
rect 8995 1206 9059 1218
rect 11272 914 11336 2984
rect 12037 2478 12101 6058
rect 12265 4048 12329 7180
rect 31309 7232 31373 7238
rect 31309 7180 31315 7232
rect 31367 7180 31373 7232
rect 14805 7014 14869 7026
rect 14805 6958 14809 7014
rect 14865 6958 14869 7014
rect 14033 6654 14097 6666
rect 14033 6598 14037 6654
rect 14093 6598 14097 6654
rect 13263 5574 13327 5586
rect 13263 5518 13267 5574
rect 13323 5518 13327 5574
rect 12907 5394 12971 5406
rect 12907 5338 12911 5394
rect 12967 5338 12971 5394
rect 12142 4042 12452 4048
rect 12142 3990 12271 4042
rect 12323 3990 12452 4042
rect 12142 3984 12452 3990
rect 12037 2426 12043 2478
rect 12095 2426 12101 2478
rect 12037 2420 12101 2426
rect 12142 3042 12452 3048
rect 12142 2990 12143 3042
rect 12195 2990 12399 3042
rect 12451 2990 12452 3042
rect 12142 2984 12452 2990
rect 12142 1454 12206 2984
rect 12907 2478 12971 5338
rect 13263 4048 13327 5518
rect 13786 5574 13850 5586
rect 13786 5518 13790 5574
rect 13846 5518 13850 5574
rect 13786 4708 13850 5518
rect 13786 4656 13792 4708
rect 13844 4656 13850 4708
rect 13786 4650 13850 4656
rect 13012 4042 13578 4048
rect 13012 3990 13141 4042
rect 13193 3990 13397 4042
rect 13449 3990 13578 4042
rect 13012 3984 13578 3990
rect 14033 3797 14097 6598
rect 14033 3745 14039 3797
rect 14091 3745 14097 3797
rect 14033 3739 14097 3745
rect 14291 6474 14355 6486
rect 14291 6418 14295 6474
rect 14351 6418 14355 6474
rect 14291 3592 14355 6418
rect 14805 5097 14869 6958
rect 16067 7014 16131 7026
rect 16067 6958 16071 7014
rect 16127 6958 16131 7014
rect 14805 5045 14811 5097
rect 14863 5045 14869 5097
rect 14805 5039 14869 5045
rect 15229 5934 15293 5946
rect 15229 5878 15233 5934
rect 15289 5878 15293 5934
rect 15229 4298 15293 5878
rect 16067 4797 16131 6958
rect 16067 4745 16073 4797
rect 16125 4745 16131 4797
rect 16067 4739 16131 4745
rect 23031 6834 23095 6846
rect 23031 6778 23035 6834
rect 23091 6778 23095 6834
rect 14910 4292 15612 4298
rect 14910 4240 15019 4292
rect 15071 4240 15235 4292
rect 15287 4240 15451 4292
rect 15503 4240 15612 4292
rect 14910 4234 15612 4240
rect 23031 4148 23095 6778
rect 16172 4142 29954 4148
rect 16172 4090 17031 4142
rect 17083 4090 18747 4142
rect 18799 4090 20463 4142
rect 20515 4090 22179 4142
rect 22231 4090 23895 4142
rect 23947 4090 25611 4142
rect 25663 4090 27327 4142
rect 27379 4090 29043 4142
rect 29095 4090 29954 4142
rect 16172 4084 29954 4090
rect 14291 3540 14297 3592
rect 14349 3540 14355 3592
rect 14291 3534 14355 3540
rect 14133 3492 14197 3498
rect 14133 3440 14139 3492
rect 14191 3440 14197 3492
rect 12907 2426 12913 2478
rect 12965 2426 12971 2478
rect 12907 2420 12971 2426
rect 13012 3042 13578 3048
rect 13012 2990 13013 3042
rect 13065 2990 13269 3042
rect 13321 2990 13525 3042
rect 13577 2990 13578 3042
rect 13012 2984 13578 2990
rect 12142 1398 12146 1454
rect 12202 1398 12206 1454
rect 12142 1386 12206 1398
rect 11272 858 11276 914
rect 11332 858 11336 914
rect 11272 846 11336 858
rect 13012 374 13076 2984
rect 13012 318 13016 374
rect 13072 318 13076 374
rect 13012 306 13076 318
rect 8223 100 8229 152
rect 8281 100 8287 152
rect 8223 94 8287 100
rect 14133 152 14197 3440
rect 16172 2942 29954 2948
rect 16172 2890 16173 2942
rect 16225 2890 17889 2942
rect 17941 2890 19605 2942
rect 19657 2890 21321 2942
rect 21373 2890 23037 2942
rect 23089 2890 24753 2942
rect 24805 2890 26469 2942
rect 26521 2890 28185 2942
rect 28237 2890 29901 2942
rect 29953 2890 29954 2942
rect 16172 2884 29954 2890
rect 14133 100 14139 152
rect 14191 100 14197 152
rect 14133 94 14197 100
rect 14910 2792 15612 2798
rect 14910 2740 14911 2792
rect 14963 2740 15127 2792
rect 15179 2740 15343 2792
rect 15395 2740 15559 2792
rect 15611 2740 15612 2792
rect 14910 2734 15612 2740
rect 14910 152 14974 2734
rect 14910 100 14916 152
rect 14968 100 14974 152
rect 14910 94 14974 100
rect 16172 152 16236 2884
rect 31309 2787 31373 7180
rect 31601 7232 31665 7238
rect 31601 7180 31607 7232
rect 31659 7180 31665 7232
rect 31601 3898 31665 7180
rect 32935 7014 32999 7026
rect 32935 6958 32939 7014
rect 32995 6958 32999 7014
rect 32060 6474 32124 6486
rect 32060 6418 32064 6474
rect 32120 6418 32124 6474
rect 32060 4399 32124 6418
rect 32060 4347 32066 4399
rect 32118 4347 32124 4399
rect 32060 4341 32124 4347
rect 32747 6474 32811 6486
rect 32747 6418 32751 6474
rect 32807 6418 32811 6474
rect 31414 3892 31852 3898
rect 31414 3840 31511 3892
rect 31563 3840 31703 3892
rect 31755 3840 31852 3892
rect 31414 3834 31852 3840
rect 31309 2735 31315 2787
rect 31367 2735 31373 2787
rect 31309 2729 31373 2735
rect 31414 3192 31852 3198
rect 31414 3140 31415 3192
rect 31467 3140 31607 3192
rect 31659 3140 31799 3192
rect 31851 3140 31852 3192
rect 31414 3134 31852 3140
rect 31414 734 31478 3134
rect 32747 2687 32811 6418
rect 32935 3592 32999 6958
rect 34873 7014 34937 7026
rect 34873 6958 34877 7014
rect 34933 6958 34937 7014
rect 34733 6834 34797 6846
rect 34733 6778 34737 6834
rect 34793 6778 34797 6834
rect 34593 6654 34657 6666
rect 34593 6598 34597 6654
rect 34653 6598 34657 6654
rect 34453 6474 34517 6486
rect 34453 6418 34457 6474
rect 34513 6418 34517 6474
rect 34313 6114 34377 6126
rect 34313 6058 34317 6114
rect 34373 6058 34377 6114
rect 33202 5934 33266 5946
rect 33202 5878 33206 5934
rect 33262 5878 33266 5934
rect 33202 4499 33266 5878
rect 34173 5934 34237 5946
rect 34173 5878 34177 5934
rect 34233 5878 34237 5934
rect 34033 5754 34097 5766
rect 34033 5698 34037 5754
rect 34093 5698 34097 5754
rect 33893 5574 33957 5586
rect 33893 5518 33897 5574
rect 33953 5518 33957 5574
rect 33202 4447 33208 4499
rect 33260 4447 33266 4499
rect 33202 4441 33266 4447
rect 33753 5394 33817 5406
rect 33753 5338 33757 5394
rect 33813 5338 33817 5394
rect 32935 3540 32941 3592
rect 32993 3540 32999 3592
rect 32935 3534 32999 3540
rect 32747 2635 32753 2687
rect 32805 2635 32811 2687
rect 32747 2629 32811 2635
rect 32847 3492 32911 3498
rect 32847 3440 32853 3492
rect 32905 3440 32911 3492
rect 32847 1094 32911 3440
rect 33753 1634 33817 5338
rect 33753 1578 33757 1634
rect 33813 1578 33817 1634
rect 33753 1566 33817 1578
rect 33893 1454 33957 5518
rect 33893 1398 33897 1454
rect 33953 1398 33957 1454
rect 33893 1386 33957 1398
rect 34033 1274 34097 5698
rect 34033 1218 34037 1274
rect 34093 1218 34097 1274
rect 34033 1206 34097 1218
rect 32847 1038 32851 1094
rect 32907 1038 32911 1094
rect 32847 1026 32911 1038
rect 34173 1094 34237 5878
rect 34173 1038 34177 1094
rect 34233 1038 34237 1094
rect 34173 1026 34237 1038
rect 34313 914 34377 6058
rect 34313 858 34317 914
rect 34373 858 34377 914
rect 34313 846 34377 858
rect 31414 678 31418 734
rect 31474 678 31478 734
rect 31414 666 31478 678
rect 34453 734 34517 6418
rect 34453 678 34457 734
rect 34513 678 34517 734
rect 34453 666 34517 678
rect 34593 554 34657 6598
rect 34593 498 34597 554
rect 34653 498 34657 554
rect 34593 486 34657 498
rect 16172 100 16178 152
rect 16230 100 16236 152
rect 16172 94 16236 100
rect 34733 152 34797 6778
rect 34873 374 34937 6958
rect 34873 318 34877 374
rect 34933 318 34937 374
rect 34873 306 34937 318
rect 34733 100 34739 152
rect 34791 100 34797 152
rect 34733 94 34797 100
<< via2 >>
rect 139 6238 195 6294
rect 5883 6778 5939 6834
rect 2135 6598 2191 6654
rect 1365 6238 1421 6294
rect 1009 5338 1065 5394
rect 1888 6238 1944 6294
rect 3065 6598 3121 6654
rect 2393 5338 2449 5394
rect 3323 6598 3379 6654
rect 3995 6598 4051 6654
rect 4253 6058 4309 6114
rect 4925 5338 4981 5394
rect 8899 6778 8955 6834
rect 7255 6598 7311 6654
rect 7613 5698 7669 5754
rect 244 1578 300 1634
rect 1114 498 1170 554
rect 8127 5698 8183 5754
rect 8385 5338 8441 5394
rect 11171 6058 11227 6114
rect 12041 6058 12097 6114
rect 8999 1218 9055 1274
rect 14809 6958 14865 7014
rect 14037 6598 14093 6654
rect 13267 5518 13323 5574
rect 12911 5338 12967 5394
rect 13790 5518 13846 5574
rect 14295 6418 14351 6474
rect 16071 6958 16127 7014
rect 15233 5878 15289 5934
rect 23035 6778 23091 6834
rect 12146 1398 12202 1454
rect 11276 858 11332 914
rect 13016 318 13072 374
rect 32939 6958 32995 7014
rect 32064 6418 32120 6474
rect 32751 6418 32807 6474
rect 34877 6958 34933 7014
rect 34737 6778 34793 6834
rect 34597 6598 34653 6654
rect 34457 6418 34513 6474
rect 34317 6058 34373 6114
rect 33206 5878 33262 5934
rect 34177 5878 34233 5934
rect 34037 5698 34093 5754
rect 33897 5518 33953 5574
rect 33757 5338 33813 5394
rect 33757 1578 33813 1634
rect 33897 1398 33953 1454
rect 34037 1218 34093 1274
rect 32851 1038 32907 1094
rect 34177 1038 34233 1094
rect 34317 858 34373 914
rect 31418 678 31474 734
rect 34457 678 34513 734
rect 34597 498 34653 554
rect 34877 318 34933 374
<< metal3 >>
rect 14787 7014 34955 7036
rect 14787 6958 14809 7014
rect 14865 6958 16071 7014
rect 16127 6958 32939 7014
rect 32995 6958 34877 7014
rect 34933 6958 34955 7014
rect 14787 6936 34955 6958
rect 5861 6834 34815 6856
rect 5861 6778 5883 6834
rect 5939 6778 8899 6834
rect 8955 6778 23035 6834
rect 23091 6778 34737 6834
rect 34793 6778 34815 6834
rect 5861 6756 34815 6778
rect 2113 6654 34675 6676
rect 2113 6598 2135 6654
rect 2191 6598 3065 6654
rect 3121 6598 3323 6654
rect 3379 6598 3995 6654
rect 4051 6598 7255 6654
rect 7311 6598 14037 6654
rect 14093 6598 34597 6654
rect 34653 6598 34675 6654
rect 2113 6576 34675 6598
rect 14273 6474 34535 6496
rect 14273 6418 14295 6474
rect 14351 6418 32064 6474
rect 32120 6418 32751 6474
rect 32807 6418 34457 6474
rect 34513 6418 34535 6474
rect 14273 6396 34535 6418
rect 117 6294 1966 6316
rect 117 6238 139 6294
rect 195 6238 1365 6294
rect 1421 6238 1888 6294
rect 1944 6238 1966 6294
rect 117 6216 1966 6238
rect 4231 6114 34395 6136
rect 4231 6058 4253 6114
rect 4309 6058 11171 6114
rect 11227 6058 12041 6114
rect 12097 6058 34317 6114
rect 34373 6058 34395 6114
rect 4231 6036 34395 6058
rect 15211 5934 34255 5956
rect 15211 5878 15233 5934
rect 15289 5878 33206 5934
rect 33262 5878 34177 5934
rect 34233 5878 34255 5934
rect 15211 5856 34255 5878
rect 7591 5754 34115 5776
rect 7591 5698 7613 5754
rect 7669 5698 8127 5754
rect 8183 5698 34037 5754
rect 34093 5698 34115 5754
rect 7591 5676 34115 5698
rect 13245 5574 33975 5596
rect 13245 5518 13267 5574
rect 13323 5518 13790 5574
rect 13846 5518 33897 5574
rect 33953 5518 33975 5574
rect 13245 5496 33975 5518
rect 987 5394 33835 5416
rect 987 5338 1009 5394
rect 1065 5338 2393 5394
rect 2449 5338 4925 5394
rect 4981 5338 8385 5394
rect 8441 5338 12911 5394
rect 12967 5338 33757 5394
rect 33813 5338 33835 5394
rect 987 5316 33835 5338
rect 222 1634 33835 1656
rect 222 1578 244 1634
rect 300 1578 33757 1634
rect 33813 1578 33835 1634
rect 222 1556 33835 1578
rect 12124 1454 33975 1476
rect 12124 1398 12146 1454
rect 12202 1398 33897 1454
rect 33953 1398 33975 1454
rect 12124 1376 33975 1398
rect 8977 1274 34115 1296
rect 8977 1218 8999 1274
rect 9055 1218 34037 1274
rect 34093 1218 34115 1274
rect 8977 1196 34115 1218
rect 32829 1094 34255 1116
rect 32829 1038 32851 1094
rect 32907 1038 34177 1094
rect 34233 1038 34255 1094
rect 32829 1016 34255 1038
rect 11254 914 34395 936
rect 11254 858 11276 914
rect 11332 858 34317 914
rect 34373 858 34395 914
rect 11254 836 34395 858
rect 31396 734 34535 756
rect 31396 678 31418 734
rect 31474 678 34457 734
rect 34513 678 34535 734
rect 31396 656 34535 678
rect 1092 554 34675 576
rect 1092 498 1114 554
rect 1170 498 34597 554
rect 34653 498 34675 554
rect 1092 476 34675 498
rect 12994 374 34955 396
rect 12994 318 13016 374
rect 13072 318 34877 374
rect 34933 318 34955 374
rect 12994 296 34955 318
use sky130_fd_pr__nfet_01v8_lvt_2ZXAFC  MCAP
timestamp 1797922474
transform 1 0 23063 0 1 3516
box -7031 -1410 7031 1410
use sky130_fd_pr__nfet_01v8_lvt_79MD44  MCA
timestamp 1797922474
transform 1 0 5911 0 1 3516
box -1025 -710 1025 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MC
timestamp 1797922474
transform 1 0 4281 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MD
timestamp 1797922474
transform 1 0 3351 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_6R9XNY  MFR
timestamp 1797922474
transform 1 0 31633 0 1 3516
box -359 -910 359 910
use sky130_fd_pr__nfet_01v8_lvt_CLZPMZ  MFS
timestamp 1797922474
transform 1 0 14244 0 1 3516
box -246 -410 246 410
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  MF
timestamp 1797922474
transform 1 0 1393 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_4RKC87  MKL
timestamp 1797922474
transform 1 0 9856 0 1 3516
box -996 -261 996 261
use sky130_fd_pr__nfet_01v8_lvt_NTKBPW  MK
timestamp 1797922474
transform 1 0 7512 0 1 3516
box -296 -310 296 310
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MN
timestamp 1797922474
transform 1 0 2421 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_A37RPW  MR
timestamp 1797922474
transform 1 0 15261 0 1 3516
box -491 -1710 491 1710
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  MS1
timestamp 1797922474
transform 1 0 395 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__nfet_01v8_29U4N3  MST
timestamp 1797922474
transform 1 0 8334 0 1 3516
box -246 -310 246 310
use sky130_fd_pr__nfet_01v8_lvt_EF5ENQ  MX
timestamp 1797922474
transform 1 0 32923 0 1 3516
box -211 -1010 211 1010
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  PC
timestamp 1797922474
transform 1 0 13295 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PD
timestamp 1797922474
transform 1 0 11427 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PM
timestamp 1797922474
transform 1 0 12297 0 1 3516
box -295 -1219 295 1219
<< labels >>
rlabel metal1 0 78 35236 174 0 vss
port 5 nsew power bidirectional
rlabel metal1 0 7158 35236 7254 0 vdd
port 4 nsew power bidirectional
rlabel metal3 117 6216 1966 6316 0 rref
port 1 nsew signal bidirectional
rlabel metal3 2113 6576 34675 6676 0 vmb
port 2 nsew signal bidirectional
rlabel metal3 14787 6936 34955 7036 0 vtb
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 35236 7268
<< end >>
