magic
tech sky130A
magscale 1 2
timestamp 1797428442
<< checkpaint >>
rect -1260 5898 36036 8514
rect -1160 5676 35783 5898
rect -1160 2970 35765 5676
rect -1535 2670 35765 2970
rect -8291 1656 35765 2670
rect -8291 1434 35783 1656
rect -8291 -1182 36036 1434
rect -8291 -2670 8291 -1182
rect -1535 -2970 1535 -2670
<< dnwell >>
rect 30608 2272 33076 4760
<< nwell >>
rect 30528 4554 33156 4840
rect 30528 2478 30814 4554
rect 31820 2478 32020 4554
rect 32870 2478 33156 4554
rect 30528 2192 33156 2478
<< nsubdiff >>
rect 30611 4714 33073 4757
rect 30611 2318 30654 4714
rect 30688 4637 32996 4680
rect 30688 2395 30731 4637
rect 32953 2395 32996 4637
rect 30688 2352 32996 2395
rect 33030 2318 33073 4714
rect 30611 2275 33073 2318
<< nsubdiffcont >>
rect 30654 4680 33030 4714
rect 30654 2352 30688 4680
rect 32996 2352 33030 4680
rect 30654 2318 33030 2352
<< locali >>
rect 30631 4714 33053 4737
rect 30631 2318 30654 4714
rect 30688 4657 32996 4680
rect 30688 2375 30711 4657
rect 32973 2375 32996 4657
rect 30688 2352 32996 2375
rect 33030 2318 33053 4714
rect 30631 2295 33053 2318
<< viali >>
rect 30654 4680 33030 4714
rect 30654 2352 30688 4680
rect 32996 2352 33030 4680
rect 30654 2318 33030 2352
<< metal1 >>
rect 0 7232 34776 7254
rect 0 7180 369 7232
rect 421 7180 10659 7232
rect 10711 7180 11401 7232
rect 11453 7180 12271 7232
rect 12323 7180 30883 7232
rect 30935 7180 31175 7232
rect 31227 7180 34776 7232
rect 0 7158 34776 7180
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
rect 14863 5048 15256 5094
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
rect 15210 1984 15256 5048
rect 15641 4797 15693 4803
rect 15635 4748 15641 4794
rect 15693 4748 29598 4794
rect 15641 4739 15693 4745
rect 16599 4142 16651 4148
rect 16599 4084 16651 4090
rect 18315 4142 18367 4148
rect 18315 4084 18367 4090
rect 20031 4142 20083 4148
rect 20031 4084 20083 4090
rect 21747 4142 21799 4148
rect 21747 4084 21799 4090
rect 23463 4142 23515 4148
rect 23463 4084 23515 4090
rect 25179 4142 25231 4148
rect 25179 4084 25231 4090
rect 26895 4142 26947 4148
rect 26895 4084 26947 4090
rect 28611 4142 28663 4148
rect 28611 4084 28663 4090
rect 15741 2942 15793 2948
rect 15741 2884 15793 2890
rect 17457 2942 17509 2948
rect 17457 2884 17509 2890
rect 19173 2942 19225 2948
rect 19173 2884 19225 2890
rect 20889 2942 20941 2948
rect 20889 2884 20941 2890
rect 22605 2942 22657 2948
rect 22605 2884 22657 2890
rect 24321 2942 24373 2948
rect 24321 2884 24373 2890
rect 26037 2942 26089 2948
rect 26037 2884 26089 2890
rect 27753 2942 27805 2948
rect 27753 2884 27805 2890
rect 29469 2942 29521 2948
rect 29469 2884 29521 2890
rect 29552 2284 29598 4748
rect 30631 4737 30711 7158
rect 30631 4714 33053 4737
rect 30631 2318 30654 4714
rect 30688 4657 32996 4680
rect 30688 2375 30711 4657
rect 32776 4499 32828 4505
rect 32338 4450 32776 4496
rect 32828 4450 32834 4496
rect 32776 4441 32828 4447
rect 31634 4399 31686 4405
rect 30900 4350 31634 4396
rect 31686 4350 31692 4396
rect 32462 4348 32638 4394
rect 31634 4341 31686 4347
rect 31124 4248 31496 4294
rect 31079 3892 31131 3898
rect 31079 3834 31131 3840
rect 31271 3892 31323 3898
rect 31271 3834 31323 3840
rect 30983 3192 31035 3198
rect 30983 3134 31035 3140
rect 31175 3192 31227 3198
rect 31175 3134 31227 3140
rect 31367 3192 31419 3198
rect 31367 3134 31419 3140
rect 30883 2787 30935 2793
rect 30877 2738 30883 2784
rect 31450 2784 31496 4248
rect 32509 3592 32561 3598
rect 32509 3534 32561 3540
rect 32421 3492 32473 3498
rect 32421 3434 32473 3440
rect 30935 2738 31496 2784
rect 30883 2729 30935 2735
rect 32321 2687 32373 2693
rect 32315 2638 32321 2684
rect 32592 2684 32638 4348
rect 32373 2638 32638 2684
rect 32321 2629 32373 2635
rect 32973 2375 32996 4657
rect 30688 2352 32996 2375
rect 33030 2318 33053 4714
rect 30631 2295 33053 2318
rect 15800 2238 29598 2284
rect 14962 1938 15256 1984
rect 14828 174 15262 1882
rect 15658 174 29604 2182
rect 0 152 34776 174
rect 0 100 2242 152
rect 2294 100 3172 152
rect 3224 100 4102 152
rect 4154 100 5032 152
rect 5084 100 7357 152
rect 7409 100 8229 152
rect 8281 100 14139 152
rect 14191 100 14916 152
rect 14968 100 15746 152
rect 15798 100 34307 152
rect 34359 100 34776 152
rect 0 78 34776 100
<< via1 >>
rect 369 7180 421 7232
rect 10659 7180 10711 7232
rect 11401 7180 11453 7232
rect 12271 7180 12323 7232
rect 30883 7180 30935 7232
rect 31175 7180 31227 7232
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
rect 14039 3745 14091 3797
rect 14297 3540 14349 3592
rect 14139 3440 14191 3492
rect 14911 2740 14963 2792
rect 15127 2740 15179 2792
rect 15641 4745 15693 4797
rect 16599 4090 16651 4142
rect 18315 4090 18367 4142
rect 20031 4090 20083 4142
rect 21747 4090 21799 4142
rect 23463 4090 23515 4142
rect 25179 4090 25231 4142
rect 26895 4090 26947 4142
rect 28611 4090 28663 4142
rect 15741 2890 15793 2942
rect 17457 2890 17509 2942
rect 19173 2890 19225 2942
rect 20889 2890 20941 2942
rect 22605 2890 22657 2942
rect 24321 2890 24373 2942
rect 26037 2890 26089 2942
rect 27753 2890 27805 2942
rect 29469 2890 29521 2942
rect 32776 4447 32828 4499
rect 31634 4347 31686 4399
rect 31079 3840 31131 3892
rect 31271 3840 31323 3892
rect 30983 3140 31035 3192
rect 31175 3140 31227 3192
rect 31367 3140 31419 3192
rect 30883 2735 30935 2787
rect 32509 3540 32561 3592
rect 32421 3440 32473 3492
rect 32321 2635 32373 2687
rect 2242 100 2294 152
rect 3172 100 3224 152
rect 4102 100 4154 152
rect 5032 100 5084 152
rect 7357 100 7409 152
rect 8229 100 8281 152
rect 14139 100 14191 152
rect 14916 100 14968 152
rect 15746 100 15798 152
rect 34307 100 34359 152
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
rect 30877 7232 30941 7238
rect 30877 7180 30883 7232
rect 30935 7180 30941 7232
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
rect 15635 7014 15699 7026
rect 15635 6958 15639 7014
rect 15695 6958 15699 7014
rect 14805 5045 14811 5097
rect 14863 5045 14869 5097
rect 14805 5039 14869 5045
rect 15013 5934 15077 5946
rect 15013 5878 15017 5934
rect 15073 5878 15077 5934
rect 15013 4298 15077 5878
rect 15635 4797 15699 6958
rect 15635 4745 15641 4797
rect 15693 4745 15699 4797
rect 15635 4739 15699 4745
rect 22599 6834 22663 6846
rect 22599 6778 22603 6834
rect 22659 6778 22663 6834
rect 14910 4292 15180 4298
rect 14910 4240 15019 4292
rect 15071 4240 15180 4292
rect 14910 4234 15180 4240
rect 22599 4148 22663 6778
rect 15740 4142 29522 4148
rect 15740 4090 16599 4142
rect 16651 4090 18315 4142
rect 18367 4090 20031 4142
rect 20083 4090 21747 4142
rect 21799 4090 23463 4142
rect 23515 4090 25179 4142
rect 25231 4090 26895 4142
rect 26947 4090 28611 4142
rect 28663 4090 29522 4142
rect 15740 4084 29522 4090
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
rect 15740 2942 29522 2948
rect 15740 2890 15741 2942
rect 15793 2890 17457 2942
rect 17509 2890 19173 2942
rect 19225 2890 20889 2942
rect 20941 2890 22605 2942
rect 22657 2890 24321 2942
rect 24373 2890 26037 2942
rect 26089 2890 27753 2942
rect 27805 2890 29469 2942
rect 29521 2890 29522 2942
rect 15740 2884 29522 2890
rect 14133 100 14139 152
rect 14191 100 14197 152
rect 14133 94 14197 100
rect 14910 2792 15180 2798
rect 14910 2740 14911 2792
rect 14963 2740 15127 2792
rect 15179 2740 15180 2792
rect 14910 2734 15180 2740
rect 14910 152 14974 2734
rect 14910 100 14916 152
rect 14968 100 14974 152
rect 14910 94 14974 100
rect 15740 152 15804 2884
rect 30877 2787 30941 7180
rect 31169 7232 31233 7238
rect 31169 7180 31175 7232
rect 31227 7180 31233 7232
rect 31169 3898 31233 7180
rect 32503 7014 32567 7026
rect 32503 6958 32507 7014
rect 32563 6958 32567 7014
rect 31628 6474 31692 6486
rect 31628 6418 31632 6474
rect 31688 6418 31692 6474
rect 31628 4399 31692 6418
rect 31628 4347 31634 4399
rect 31686 4347 31692 4399
rect 31628 4341 31692 4347
rect 32315 6474 32379 6486
rect 32315 6418 32319 6474
rect 32375 6418 32379 6474
rect 30982 3892 31420 3898
rect 30982 3840 31079 3892
rect 31131 3840 31271 3892
rect 31323 3840 31420 3892
rect 30982 3834 31420 3840
rect 30877 2735 30883 2787
rect 30935 2735 30941 2787
rect 30877 2729 30941 2735
rect 30982 3192 31420 3198
rect 30982 3140 30983 3192
rect 31035 3140 31175 3192
rect 31227 3140 31367 3192
rect 31419 3140 31420 3192
rect 30982 3134 31420 3140
rect 30982 734 31046 3134
rect 32315 2687 32379 6418
rect 32503 3592 32567 6958
rect 34441 7014 34505 7026
rect 34441 6958 34445 7014
rect 34501 6958 34505 7014
rect 34301 6834 34365 6846
rect 34301 6778 34305 6834
rect 34361 6778 34365 6834
rect 34161 6654 34225 6666
rect 34161 6598 34165 6654
rect 34221 6598 34225 6654
rect 34021 6474 34085 6486
rect 34021 6418 34025 6474
rect 34081 6418 34085 6474
rect 33881 6114 33945 6126
rect 33881 6058 33885 6114
rect 33941 6058 33945 6114
rect 32770 5934 32834 5946
rect 32770 5878 32774 5934
rect 32830 5878 32834 5934
rect 32770 4499 32834 5878
rect 33741 5934 33805 5946
rect 33741 5878 33745 5934
rect 33801 5878 33805 5934
rect 33601 5754 33665 5766
rect 33601 5698 33605 5754
rect 33661 5698 33665 5754
rect 33461 5574 33525 5586
rect 33461 5518 33465 5574
rect 33521 5518 33525 5574
rect 32770 4447 32776 4499
rect 32828 4447 32834 4499
rect 32770 4441 32834 4447
rect 33321 5394 33385 5406
rect 33321 5338 33325 5394
rect 33381 5338 33385 5394
rect 32503 3540 32509 3592
rect 32561 3540 32567 3592
rect 32503 3534 32567 3540
rect 32315 2635 32321 2687
rect 32373 2635 32379 2687
rect 32315 2629 32379 2635
rect 32415 3492 32479 3498
rect 32415 3440 32421 3492
rect 32473 3440 32479 3492
rect 32415 1094 32479 3440
rect 33321 1634 33385 5338
rect 33321 1578 33325 1634
rect 33381 1578 33385 1634
rect 33321 1566 33385 1578
rect 33461 1454 33525 5518
rect 33461 1398 33465 1454
rect 33521 1398 33525 1454
rect 33461 1386 33525 1398
rect 33601 1274 33665 5698
rect 33601 1218 33605 1274
rect 33661 1218 33665 1274
rect 33601 1206 33665 1218
rect 32415 1038 32419 1094
rect 32475 1038 32479 1094
rect 32415 1026 32479 1038
rect 33741 1094 33805 5878
rect 33741 1038 33745 1094
rect 33801 1038 33805 1094
rect 33741 1026 33805 1038
rect 33881 914 33945 6058
rect 33881 858 33885 914
rect 33941 858 33945 914
rect 33881 846 33945 858
rect 30982 678 30986 734
rect 31042 678 31046 734
rect 30982 666 31046 678
rect 34021 734 34085 6418
rect 34021 678 34025 734
rect 34081 678 34085 734
rect 34021 666 34085 678
rect 34161 554 34225 6598
rect 34161 498 34165 554
rect 34221 498 34225 554
rect 34161 486 34225 498
rect 15740 100 15746 152
rect 15798 100 15804 152
rect 15740 94 15804 100
rect 34301 152 34365 6778
rect 34441 374 34505 6958
rect 34441 318 34445 374
rect 34501 318 34505 374
rect 34441 306 34505 318
rect 34301 100 34307 152
rect 34359 100 34365 152
rect 34301 94 34365 100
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
rect 15639 6958 15695 7014
rect 15017 5878 15073 5934
rect 22603 6778 22659 6834
rect 12146 1398 12202 1454
rect 11276 858 11332 914
rect 13016 318 13072 374
rect 32507 6958 32563 7014
rect 31632 6418 31688 6474
rect 32319 6418 32375 6474
rect 34445 6958 34501 7014
rect 34305 6778 34361 6834
rect 34165 6598 34221 6654
rect 34025 6418 34081 6474
rect 33885 6058 33941 6114
rect 32774 5878 32830 5934
rect 33745 5878 33801 5934
rect 33605 5698 33661 5754
rect 33465 5518 33521 5574
rect 33325 5338 33381 5394
rect 33325 1578 33381 1634
rect 33465 1398 33521 1454
rect 33605 1218 33661 1274
rect 32419 1038 32475 1094
rect 33745 1038 33801 1094
rect 33885 858 33941 914
rect 30986 678 31042 734
rect 34025 678 34081 734
rect 34165 498 34221 554
rect 34445 318 34501 374
<< metal3 >>
rect 14787 7014 34523 7036
rect 14787 6958 14809 7014
rect 14865 6958 15639 7014
rect 15695 6958 32507 7014
rect 32563 6958 34445 7014
rect 34501 6958 34523 7014
rect 14787 6936 34523 6958
rect 5861 6834 34383 6856
rect 5861 6778 5883 6834
rect 5939 6778 8899 6834
rect 8955 6778 22603 6834
rect 22659 6778 34305 6834
rect 34361 6778 34383 6834
rect 5861 6756 34383 6778
rect 2113 6654 34243 6676
rect 2113 6598 2135 6654
rect 2191 6598 3065 6654
rect 3121 6598 3323 6654
rect 3379 6598 3995 6654
rect 4051 6598 7255 6654
rect 7311 6598 14037 6654
rect 14093 6598 34165 6654
rect 34221 6598 34243 6654
rect 2113 6576 34243 6598
rect 14273 6474 34103 6496
rect 14273 6418 14295 6474
rect 14351 6418 31632 6474
rect 31688 6418 32319 6474
rect 32375 6418 34025 6474
rect 34081 6418 34103 6474
rect 14273 6396 34103 6418
rect 117 6294 1966 6316
rect 117 6238 139 6294
rect 195 6238 1365 6294
rect 1421 6238 1888 6294
rect 1944 6238 1966 6294
rect 117 6216 1966 6238
rect 4231 6114 33963 6136
rect 4231 6058 4253 6114
rect 4309 6058 11171 6114
rect 11227 6058 12041 6114
rect 12097 6058 33885 6114
rect 33941 6058 33963 6114
rect 4231 6036 33963 6058
rect 14995 5934 33823 5956
rect 14995 5878 15017 5934
rect 15073 5878 32774 5934
rect 32830 5878 33745 5934
rect 33801 5878 33823 5934
rect 14995 5856 33823 5878
rect 7591 5754 33683 5776
rect 7591 5698 7613 5754
rect 7669 5698 8127 5754
rect 8183 5698 33605 5754
rect 33661 5698 33683 5754
rect 7591 5676 33683 5698
rect 13245 5574 33543 5596
rect 13245 5518 13267 5574
rect 13323 5518 13790 5574
rect 13846 5518 33465 5574
rect 33521 5518 33543 5574
rect 13245 5496 33543 5518
rect 987 5394 33403 5416
rect 987 5338 1009 5394
rect 1065 5338 2393 5394
rect 2449 5338 4925 5394
rect 4981 5338 8385 5394
rect 8441 5338 12911 5394
rect 12967 5338 33325 5394
rect 33381 5338 33403 5394
rect 987 5316 33403 5338
rect 222 1634 33403 1656
rect 222 1578 244 1634
rect 300 1578 33325 1634
rect 33381 1578 33403 1634
rect 222 1556 33403 1578
rect 12124 1454 33543 1476
rect 12124 1398 12146 1454
rect 12202 1398 33465 1454
rect 33521 1398 33543 1454
rect 12124 1376 33543 1398
rect 8977 1274 33683 1296
rect 8977 1218 8999 1274
rect 9055 1218 33605 1274
rect 33661 1218 33683 1274
rect 8977 1196 33683 1218
rect 32397 1094 33823 1116
rect 32397 1038 32419 1094
rect 32475 1038 33745 1094
rect 33801 1038 33823 1094
rect 32397 1016 33823 1038
rect 11254 914 33963 936
rect 11254 858 11276 914
rect 11332 858 33885 914
rect 33941 858 33963 914
rect 11254 836 33963 858
rect 30964 734 34103 756
rect 30964 678 30986 734
rect 31042 678 34025 734
rect 34081 678 34103 734
rect 30964 656 34103 678
rect 1092 554 34243 576
rect 1092 498 1114 554
rect 1170 498 34165 554
rect 34221 498 34243 554
rect 1092 476 34243 498
rect 12994 374 34523 396
rect 12994 318 13016 374
rect 13072 318 34445 374
rect 34501 318 34523 374
rect 12994 296 34523 318
use sky130_fd_pr__nfet_01v8_lvt_2ZXAFC  MCAP
timestamp 1797428442
transform 1 0 22631 0 1 3516
box -7031 -1410 7031 1410
use sky130_fd_pr__nfet_01v8_lvt_79MD44  MCA
timestamp 1797428442
transform 1 0 5911 0 1 3516
box -1025 -710 1025 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MC
timestamp 1797428442
transform 1 0 4281 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MD
timestamp 1797428442
transform 1 0 3351 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_6R9XNY  MFR
timestamp 1797428442
transform 1 0 31201 0 1 3516
box -359 -910 359 910
use sky130_fd_pr__nfet_01v8_lvt_CLZPMZ  MFS
timestamp 1797428442
transform 1 0 14244 0 1 3516
box -246 -410 246 410
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  MF
timestamp 1797428442
transform 1 0 1393 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_4RKC87  MKL
timestamp 1797428442
transform 1 0 9856 0 1 3516
box -996 -261 996 261
use sky130_fd_pr__nfet_01v8_lvt_NTKBPW  MK
timestamp 1797428442
transform 1 0 7512 0 1 3516
box -296 -310 296 310
use sky130_fd_pr__nfet_01v8_lvt_29U4N3  MN
timestamp 1797428442
transform 1 0 2421 0 1 3516
box -325 -710 325 710
use sky130_fd_pr__nfet_01v8_lvt_KC4RPW  MR
timestamp 1797428442
transform 1 0 15045 0 1 3516
box -275 -1710 275 1710
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  MS1
timestamp 1797428442
transform 1 0 395 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__nfet_01v8_29U4N3  MST
timestamp 1797428442
transform 1 0 8334 0 1 3516
box -246 -310 246 310
use sky130_fd_pr__nfet_01v8_lvt_EF5ENQ  MX
timestamp 1797428442
transform 1 0 32491 0 1 3516
box -211 -1010 211 1010
use sky130_fd_pr__pfet_01v8_lvt_Y8KDKQ  PC
timestamp 1797428442
transform 1 0 13295 0 1 3516
box -423 -1219 423 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PD
timestamp 1797428442
transform 1 0 11427 0 1 3516
box -295 -1219 295 1219
use sky130_fd_pr__pfet_01v8_lvt_Y8KN2R  PM
timestamp 1797428442
transform 1 0 12297 0 1 3516
box -295 -1219 295 1219
<< labels >>
rlabel metal1 0 78 34776 174 0 vss
port 5 nsew power bidirectional
rlabel metal1 0 7158 34776 7254 0 vdd
port 4 nsew power bidirectional
rlabel metal3 117 6216 1966 6316 0 rref
port 1 nsew signal bidirectional
rlabel metal3 2113 6576 34243 6676 0 vmb
port 2 nsew signal bidirectional
rlabel metal3 14787 6936 34523 7036 0 vtb
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 34776 7268
<< end >>
