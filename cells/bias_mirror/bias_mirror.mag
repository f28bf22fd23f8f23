magic
tech sky130A
magscale 1 2
timestamp 1797410703
<< checkpaint >>
rect -1260 5898 26192 8514
rect -1160 5676 25903 5898
rect -1160 2970 25885 5676
rect -1743 1970 25885 2970
rect -3143 1656 25885 1970
rect -3143 1434 25903 1656
rect -3143 -1182 26192 1434
rect -3143 -1970 3143 -1182
rect -1743 -2970 1743 -1970
<< dnwell >>
rect 20728 2272 23196 4760
<< nwell >>
rect 20648 4554 23276 4840
rect 20648 2478 20934 4554
rect 21940 2478 22140 4554
rect 22990 2478 23276 4554
rect 20648 2192 23276 2478
<< nsubdiff >>
rect 20731 4714 23193 4757
rect 20731 2318 20774 4714
rect 20808 4637 23116 4680
rect 20808 2395 20851 4637
rect 23073 2395 23116 4637
rect 20808 2352 23116 2395
rect 23150 2318 23193 4714
rect 20731 2275 23193 2318
<< nsubdiffcont >>
rect 20774 4680 23150 4714
rect 20774 2352 20808 4680
rect 23116 2352 23150 4680
rect 20774 2318 23150 2352
<< locali >>
rect 20751 4714 23173 4737
rect 20751 2318 20774 4714
rect 20808 4657 23116 4680
rect 20808 2375 20831 4657
rect 23093 2375 23116 4657
rect 20808 2352 23116 2375
rect 23150 2318 23173 4714
rect 20751 2295 23173 2318
<< viali >>
rect 20774 4680 23150 4714
rect 20774 2352 20808 4680
rect 23116 2352 23150 4680
rect 20774 2318 23150 2352
<< metal1 >>
rect 0 7232 24932 7254
rect 0 7180 369 7232
rect 421 7180 10659 7232
rect 10711 7180 11401 7232
rect 11453 7180 12271 7232
rect 12323 7180 21003 7232
rect 21055 7180 21295 7232
rect 21347 7180 24932 7232
rect 0 7158 24932 7180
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
rect 14863 5048 15672 5094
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
rect 15069 4292 15121 4298
rect 15069 4234 15121 4240
rect 15385 4292 15437 4298
rect 15385 4234 15437 4240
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
rect 15227 2792 15279 2798
rect 15227 2734 15279 2740
rect 15543 2792 15595 2798
rect 15543 2734 15595 2740
rect 15626 1984 15672 5048
rect 20751 4737 20831 7158
rect 20751 4714 23173 4737
rect 16057 4097 16109 4103
rect 16051 4048 16057 4094
rect 16109 4048 19718 4094
rect 16057 4039 16109 4045
rect 17015 3792 17067 3798
rect 17015 3734 17067 3740
rect 18731 3792 18783 3798
rect 18731 3734 18783 3740
rect 16157 3292 16209 3298
rect 16157 3234 16209 3240
rect 17873 3292 17925 3298
rect 17873 3234 17925 3240
rect 19589 3292 19641 3298
rect 19589 3234 19641 3240
rect 19672 2984 19718 4048
rect 16216 2938 19718 2984
rect 14970 1938 15672 1984
rect 14828 174 15678 1882
rect 16074 174 19724 2882
rect 20751 2318 20774 4714
rect 20808 4657 23116 4680
rect 20808 2375 20831 4657
rect 22896 4499 22948 4505
rect 22458 4450 22896 4496
rect 22948 4450 22954 4496
rect 22896 4441 22948 4447
rect 21754 4399 21806 4405
rect 21020 4350 21754 4396
rect 21806 4350 21812 4396
rect 22582 4348 22758 4394
rect 21754 4341 21806 4347
rect 21244 4248 21616 4294
rect 21199 3892 21251 3898
rect 21199 3834 21251 3840
rect 21391 3892 21443 3898
rect 21391 3834 21443 3840
rect 21103 3192 21155 3198
rect 21103 3134 21155 3140
rect 21295 3192 21347 3198
rect 21295 3134 21347 3140
rect 21487 3192 21539 3198
rect 21487 3134 21539 3140
rect 21003 2787 21055 2793
rect 20997 2738 21003 2784
rect 21570 2784 21616 4248
rect 22629 3592 22681 3598
rect 22629 3534 22681 3540
rect 22541 3492 22593 3498
rect 22541 3434 22593 3440
rect 21055 2738 21616 2784
rect 21003 2729 21055 2735
rect 22441 2687 22493 2693
rect 22435 2638 22441 2684
rect 22712 2684 22758 4348
rect 22493 2638 22758 2684
rect 22441 2629 22493 2635
rect 23093 2375 23116 4657
rect 20808 2352 23116 2375
rect 23150 2318 23173 4714
rect 20751 2295 23173 2318
rect 0 152 24932 174
rect 0 100 2242 152
rect 2294 100 3172 152
rect 3224 100 4102 152
rect 4154 100 5032 152
rect 5084 100 7357 152
rect 7409 100 8229 152
rect 8281 100 14139 152
rect 14191 100 14916 152
rect 14968 100 16162 152
rect 16214 100 24427 152
rect 24479 100 24932 152
rect 0 78 24932 100
<< via1 >>
rect 369 7180 421 7232
rect 10659 7180 10711 7232
rect 11401 7180 11453 7232
rect 12271 7180 12323 7232
rect 21003 7180 21055 7232
rect 21295 7180 21347 7232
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
rect 15069 4240 15121 4292
rect 15385 4240 15437 4292
rect 14039 3745 14091 3797
rect 14297 3540 14349 3592
rect 14139 3440 14191 3492
rect 14911 2740 14963 2792
rect 15227 2740 15279 2792
rect 15543 2740 15595 2792
rect 16057 4045 16109 4097
rect 17015 3740 17067 3792
rect 18731 3740 18783 3792
rect 16157 3240 16209 3292
rect 17873 3240 17925 3292
rect 19589 3240 19641 3292
rect 22896 4447 22948 4499
rect 21754 4347 21806 4399
rect 21199 3840 21251 3892
rect 21391 3840 21443 3892
rect 21103 3140 21155 3192
rect 21295 3140 21347 3192
rect 21487 3140 21539 3192
rect 21003 2735 21055 2787
rect 22629 3540 22681 3592
rect 22541 3440 22593 3492
rect 22441 2635 22493 2687
rect 2242 100 2294 152
rect 3172 100 3224 152
rect 4102 100 4154 152
rect 5032 100 5084 152
rect 7357 100 7409 152
rect 8229 100 8281 152
rect 14139 100 14191 152
rect 14916 100 14968 152
rect 16162 100 16214 152
rect 24427 100 24479 152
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
rect 20997 7232 21061 7238
rect 20997 7180 21003 7232
rect 21055 7180 21061 7232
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
rect 16051 7014 16115 7026
rect 16051 6958 16055 7014
rect 16111 6958 16115 7014
rect 14805 5045 14811 5097
rect 14863 5045 14869 5097
rect 14805 5039 14869 5045
rect 15221 5934 15285 5946
rect 15221 5878 15225 5934
rect 15281 5878 15285 5934
rect 15221 4298 15285 5878
rect 14910 4292 15596 4298
rect 14910 4240 15069 4292
rect 15121 4240 15385 4292
rect 15437 4240 15596 4292
rect 14910 4234 15596 4240
rect 16051 4097 16115 6958
rect 16051 4045 16057 4097
rect 16109 4045 16115 4097
rect 16051 4039 16115 4045
rect 17867 6834 17931 6846
rect 17867 6778 17871 6834
rect 17927 6778 17931 6834
rect 17867 3798 17931 6778
rect 16156 3792 19642 3798
rect 16156 3740 17015 3792
rect 17067 3740 18731 3792
rect 18783 3740 19642 3792
rect 16156 3734 19642 3740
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
rect 16156 3292 19642 3298
rect 16156 3240 16157 3292
rect 16209 3240 17873 3292
rect 17925 3240 19589 3292
rect 19641 3240 19642 3292
rect 16156 3234 19642 3240
rect 14133 100 14139 152
rect 14191 100 14197 152
rect 14133 94 14197 100
rect 14910 2792 15596 2798
rect 14910 2740 14911 2792
rect 14963 2740 15227 2792
rect 15279 2740 15543 2792
rect 15595 2740 15596 2792
rect 14910 2734 15596 2740
rect 14910 152 14974 2734
rect 14910 100 14916 152
rect 14968 100 14974 152
rect 14910 94 14974 100
rect 16156 152 16220 3234
rect 20997 2787 21061 7180
rect 21289 7232 21353 7238
rect 21289 7180 21295 7232
rect 21347 7180 21353 7232
rect 21289 3898 21353 7180
rect 22623 7014 22687 7026
rect 22623 6958 22627 7014
rect 22683 6958 22687 7014
rect 21748 6474 21812 6486
rect 21748 6418 21752 6474
rect 21808 6418 21812 6474
rect 21748 4399 21812 6418
rect 21748 4347 21754 4399
rect 21806 4347 21812 4399
rect 21748 4341 21812 4347
rect 22435 6474 22499 6486
rect 22435 6418 22439 6474
rect 22495 6418 22499 6474
rect 21102 3892 21540 3898
rect 21102 3840 21199 3892
rect 21251 3840 21391 3892
rect 21443 3840 21540 3892
rect 21102 3834 21540 3840
rect 20997 2735 21003 2787
rect 21055 2735 21061 2787
rect 20997 2729 21061 2735
rect 21102 3192 21540 3198
rect 21102 3140 21103 3192
rect 21155 3140 21295 3192
rect 21347 3140 21487 3192
rect 21539 3140 21540 3192
rect 21102 3134 21540 3140
rect 21102 734 21166 3134
rect 22435 2687 22499 6418
rect 22623 3592 22687 6958
rect 24561 7014 24625 7026
rect 24561 6958 24565 7014
rect 24621 6958 24625 7014
rect 24421 6834 24485 6846
rect 24421 6778 24425 6834
rect 24481 6778 24485 6834
rect 24281 6654 24345 6666
rect 24281 6598 24285 6654
rect 24341 6598 24345 6654
rect 24141 6474 24205 6486
rect 24141 6418 24145 6474
rect 24201 6418 24205 6474
rect 24001 6114 24065 6126
rect 24001 6058 24005 6114
rect 24061 6058 24065 6114
rect 22890 5934 22954 5946
rect 22890 5878 22894 5934
rect 22950 5878 22954 5934
rect 22890 4499 22954 5878
rect 23861 5934 23925 5946
rect 23861 5878 23865 5934
rect 23921 5878 23925 5934
rect 23721 5754 23785 5766
rect 23721 5698 23725 5754
rect 23781 5698 23785 5754
rect 23581 5574 23645 5586
rect 23581 5518 23585 5574
rect 23641 5518 23645 5574
rect 22890 4447 22896 4499
rect 22948 4447 22954 4499
rect 22890 4441 22954 4447
rect 23441 5394 23505 5406
rect 23441 5338 23445 5394
rect 23501 5338 23505 5394
rect 22623 3540 22629 3592
rect 22681 3540 22687 3592
rect 22623 3534 22687 3540
rect 22435 2635 22441 2687
rect 22493 2635 22499 2687
rect 22435 2629 22499 2635
rect 22535 3492 22599 3498
rect 22535 3440 22541 3492
rect 22593 3440 22599 3492
rect 22535 1094 22599 3440
rect 23441 1634 23505 5338
rect 23441 1578 23445 1634
rect 23501 1578 23505 1634
rect 23441 1566 23505 1578
rect 23581 1454 23645 5518
rect 23581 1398 23585 1454
rect 23641 1398 23645 1454
rect 23581 1386 23645 1398
rect 23721 1274 23785 5698
rect 23721 1218 23725 1274
rect 23781 1218 23785 1274
rect 23721 1206 23785 1218
rect 22535 1038 22539 1094
rect 22595 1038 22599 1094
rect 22535 1026 22599 1038
rect 23861 1094 23925 5878
rect 23861 1038 23865 1094
rect 23921 1038 23925 1094
rect 23861 1026 23925 1038
rect 24001 914 24065 6058
rect 24001 858 24005 914
rect 24061 858 24065 914
rect 24001 846 24065 858
rect 21102 678 21106 734
rect 21162 678 21166 734
rect 21102 666 21166 678
rect 24141 734 24205 6418
rect 24141 678 24145 734
rect 24201 678 24205 734
rect 24141 666 24205 678
rect 24281 554 24345 6598
rect 24281 498 24285 554
rect 24341 498 24345 554
rect 24281 486 24345 498
rect 16156 100 16162 152
rect 16214 100 16220 152
rect 16156 94 16220 100
rect 24421 152 24485 6778
rect 24561 374 24625 6958
rect 24561 318 24565 374
rect 24621 318 24625 374
rect 24561 306 24625 318
rect 24421 100 24427 152
rect 24479 100 24485 152
rect 24421 94 24485 100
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
rect 16055 6958 16111 7014
rect 15225 5878 15281 5934
rect 17871 6778 17927 6834
rect 12146 1398 12202 1454
rect 11276 858 11332 914
rect 13016 318 13072 374
rect 22627 6958 22683 7014
rect 21752 6418 21808 6474
rect 22439 6418 22495 6474
rect 24565 6958 24621 7014
rect 24425 6778 24481 6834
rect 24285 6598 24341 6654
rect 24145 6418 24201 6474
rect 24005 6058 24061 6114
rect 22894 5878 22950 5934
rect 23865 5878 23921 5934
rect 23725 5698 23781 5754
rect 23585 5518 23641 5574
rect 23445 5338 23501 5394
rect 23445 1578 23501 1634
rect 23585 1398 23641 1454
rect 23725 1218 23781 1274
rect 22539 1038 22595 1094
rect 23865 1038 23921 1094
rect 24005 858 24061 914
rect 21106 678 21162 734
rect 24145 678 24201 734
rect 24285 498 24341 554
rect 24565 318 24621 374
<< metal3 >>
rect 14787 7014 24643 7036
rect 14787 6958 14809 7014
rect 14865 6958 16055 7014
rect 16111 6958 22627 7014
rect 22683 6958 24565 7014
rect 24621 6958 24643 7014
rect 14787 6936 24643 6958
rect 5861 6834 24503 6856
rect 5861 6778 5883 6834
rect 5939 6778 8899 6834
rect 8955 6778 17871 6834
rect 17927 6778 24425 6834
rect 24481 6778 24503 6834
rect 5861 6756 24503 6778
rect 2113 6654 24363 6676
rect 2113 6598 2135 6654
rect 2191 6598 3065 6654
rect 3121 6598 3323 6654
rect 3379 6598 3995 6654
rect 4051 6598 7255 6654
rect 7311 6598 14037 6654
rect 14093 6598 24285 6654
rect 24341 6598 24363 6654
rect 2113 6576 24363 6598
rect 14273 6474 24223 6496
rect 14273 6418 14295 6474
rect 14351 6418 21752 6474
rect 21808 6418 22439 6474
rect 22495 6418 24145 6474
rect 24201 6418 24223 6474
rect 14273 6396 24223 6418
rect 117 6294 1966 6316
rect 117 6238 139 6294
rect 195 6238 1365 6294
rect 1421 6238 1888 6294
rect 1944 6238 1966 6294
rect 117 6216 1966 6238
rect 4231 6114 24083 6136
rect 4231 6058 4253 6114
rect 4309 6058 11171 6114
rect 11227 6058 12041 6114
rect 12097 6058 24005 6114
rect 24061 6058 24083 6114
rect 4231 6036 24083 6058
rect 15203 5934 23943 5956
rect 15203 5878 15225 5934
rect 15281 5878 22894 5934
rect 22950 5878 23865 5934
rect 23921 5878 23943 5934
rect 15203 5856 23943 5878
rect 7591 5754 23803 5776
rect 7591 5698 7613 5754
rect 7669 5698 8127 5754
rect 8183 5698 23725 5754
rect 23781 5698 23803 5754
rect 7591 5676 23803 5698
rect 13245 5574 23663 5596
rect 13245 5518 13267 5574
rect 13323 5518 13790 5574
rect 13846 5518 23585 5574
rect 23641 5518 23663 5574
rect 13245 5496 23663 5518
rect 987 5394 23523 5416
rect 987 5338 1009 5394
rect 1065 5338 2393 5394
rect 2449 5338 4925 5394
rect 4981 5338 8385 5394
rect 8441 5338 12911 5394
rect 12967 5338 23445 5394
rect 23501 5338 23523 5394
rect 987 5316 23523 5338
rect 222 1634 23523 1656
rect 222 1578 244 1634
rect 300 1578 23445 1634
rect 23501 1578 23523 1634
rect 222 1556 23523 1578
rect 12124 1454 23663 1476
rect 12124 1398 12146 1454
rect 12202 1398 23585 1454
rect 23641 1398 23663 1454
rect 12124 1376 23663 1398
rect 8977 1274 23803 1296
rect 8977 1218 8999 1274
rect 9055 1218 23725 1274
rect 23781 1218 23803 1274
rect 8977 1196 23803 1218
rect 22517 1094 23943 1116
rect 22517 1038 22539 1094
rect 22595 1038 23865 1094
rect 23921 1038 23943 1094
rect 22517 1016 23943 1038
rect 11254 914 24083 936
rect 11254 858 11276 914
rect 11332 858 24005 914
rect 24061 858 24083 914
rect 11254 836 24083 858
rect 21084 734 24223 756
rect 21084 678 21106 734
rect 21162 678 24145 734
rect 24201 678 24223 734
rect 21084 656 24223 678
rect 1092 554 24363 576
rect 1092 498 1114 554
rect 1170 498 24285 554
rect 24341 498 24363 554
rect 1092 476 24363 498
rect 12994 374 24643 396
rect 12994 318 13016 374
rect 13072 318 24565 374
rect 24621 318 24643 374
rect 12994 296 24643 318
use sky130_fd_pr__nfet_01v8_lvt_BLSC4L  MCAP
timestamp 1797410703
transform 1 0 17899 0 1 3516
box -1883 -710 1883 710
use sky130_fd_pr__nfet_01v8_lvt_79MD44  MCA
timestamp 1797410702
transform 1 0 5911 0 1 3516
box -1025 -710 1025 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MC
timestamp 1797410703
transform 1 0 4281 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MD
timestamp 1797410703
transform 1 0 3351 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_6R9XNY  MFR
timestamp 1797410703
transform 1 0 21321 0 1 3516
box -359 -910 359 910
use sky130_fd_pr__nfet_01v8_lvt_CLZPMZ  MFS
timestamp 1797410702
transform 1 0 14244 0 1 3516
box -246 -410 246 410
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  MF
timestamp 1797410703
transform 1 0 1393 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_4RKC87  MKL
timestamp 1797410702
transform 1 0 9856 0 1 3516
box -996 -261 996 261
use sky130_fd_pr__nfet_01v8_lvt_NTKBPW  MK
timestamp 1797410702
transform 1 0 7512 0 1 3516
box -296 -310 296 310
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MN
timestamp 1797410703
transform 1 0 2421 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_4ZSPMK  MR
timestamp 1797410703
transform 1 0 15253 0 1 3516
box -483 -1710 483 1710
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  MS1
timestamp 1797410703
transform 1 0 395 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__nfet_01v8_29U4N3  MST
timestamp 1797410702
transform 1 0 8334 0 1 3516
box -246 -310 246 310
use sky130_fd_pr__nfet_01v8_lvt_EF5ENQ  MX
timestamp 1797410703
transform 1 0 22611 0 1 3516
box -211 -1010 211 1010
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  PC
timestamp 1797410703
transform 1 0 13295 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PD
timestamp 1797410703
transform 1 0 11427 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PM
timestamp 1797410703
transform 1 0 12297 0 1 3516
box -295 -1219 295 1219
<< labels >>
rlabel metal1 0 78 24932 174 0 vss
port 5 nsew power bidirectional
rlabel metal1 0 7158 24932 7254 0 vdd
port 4 nsew power bidirectional
rlabel metal3 117 6216 1966 6316 0 rref
port 1 nsew signal bidirectional
rlabel metal3 2113 6576 24363 6676 0 vmb
port 2 nsew signal bidirectional
rlabel metal3 14787 6936 24643 7036 0 vtb
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 24932 7268
<< end >>
