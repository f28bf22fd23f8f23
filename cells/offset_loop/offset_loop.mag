magic
tech sky130A
magscale 1 2
timestamp 1797441159
<< checkpaint >>
rect -1260 5807 22604 8423
rect -1009 5718 22368 5807
rect -1160 2479 22368 5718
rect -2714 1647 22368 2479
rect -2714 1425 22386 1647
rect -2714 -1191 22604 1425
rect -2714 -2479 2714 -1191
<< metal1 >>
rect 0 7141 21344 7163
rect 0 7089 8023 7141
rect 8075 7089 8895 7141
rect 8947 7089 10367 7141
rect 10419 7089 12268 7141
rect 12320 7089 14327 7141
rect 14379 7089 15099 7141
rect 15151 7089 15871 7141
rect 15923 7089 21050 7141
rect 21102 7089 21344 7141
rect 0 7067 21344 7089
rect 261 4101 341 4115
rect 261 4049 275 4101
rect 327 4049 341 4101
rect 261 4035 341 4049
rect 943 4101 1023 4115
rect 943 4049 957 4101
rect 1009 4049 1023 4101
rect 943 4035 1023 4049
rect 1505 3857 1557 3863
rect 1499 3808 1505 3854
rect 2977 3857 3029 3863
rect 1557 3808 2592 3854
rect 2971 3808 2977 3854
rect 1505 3799 1557 3805
rect 1605 3402 1657 3408
rect 1605 3344 1657 3350
rect 2463 3402 2515 3408
rect 2463 3344 2515 3350
rect 2546 2944 2592 3808
rect 3029 3808 4064 3854
rect 2977 3799 3029 3805
rect 3077 3402 3129 3408
rect 3077 3344 3129 3350
rect 3935 3402 3987 3408
rect 3935 3344 3987 3350
rect 4018 2944 4064 3808
rect 7682 3719 8158 7067
rect 8554 3719 9030 7067
rect 9426 4519 10502 7067
rect 10898 4519 13690 7067
rect 9568 4417 10496 4463
rect 11040 4417 13684 4463
rect 6193 3657 6245 3663
rect 6187 3608 6193 3654
rect 6245 3608 7280 3654
rect 7824 3617 8152 3663
rect 8696 3617 9024 3663
rect 6193 3599 6245 3605
rect 4449 3557 4501 3563
rect 4443 3508 4449 3554
rect 5321 3557 5373 3563
rect 4501 3508 4936 3554
rect 5315 3508 5321 3554
rect 4449 3499 4501 3505
rect 4549 3402 4601 3408
rect 4549 3344 4601 3350
rect 4807 3402 4859 3408
rect 4807 3344 4859 3350
rect 4890 3244 4936 3508
rect 5373 3508 5808 3554
rect 5321 3499 5373 3505
rect 5421 3402 5473 3408
rect 5421 3344 5473 3350
rect 5679 3402 5731 3408
rect 5679 3344 5731 3350
rect 5762 3244 5808 3508
rect 6293 3402 6345 3408
rect 6293 3344 6345 3350
rect 7151 3402 7203 3408
rect 7151 3344 7203 3350
rect 4608 3198 4936 3244
rect 5480 3198 5808 3244
rect 7234 3144 7280 3608
rect 7765 3402 7817 3408
rect 7765 3344 7817 3350
rect 8023 3402 8075 3408
rect 8023 3344 8075 3350
rect 1664 2898 2592 2944
rect 3136 2898 4064 2944
rect 261 2702 341 2716
rect 261 2650 275 2702
rect 327 2650 341 2702
rect 261 2636 341 2650
rect 943 2702 1023 2716
rect 943 2650 957 2702
rect 1009 2650 1023 2702
rect 943 2636 1023 2650
rect 158 165 444 2370
rect 840 165 1126 2370
rect 1522 165 2598 2842
rect 2994 165 4070 2842
rect 4466 165 4942 3142
rect 5338 165 5814 3142
rect 6352 3098 7280 3144
rect 7665 3138 7717 3144
rect 7659 3089 7665 3135
rect 8106 3135 8152 3617
rect 8637 3402 8689 3408
rect 8637 3344 8689 3350
rect 8895 3402 8947 3408
rect 8895 3344 8947 3350
rect 8537 3138 8589 3144
rect 7717 3089 8152 3135
rect 8531 3089 8537 3135
rect 7665 3080 7717 3086
rect 8978 3135 9024 3617
rect 9509 3402 9561 3408
rect 9509 3344 9561 3350
rect 10367 3402 10419 3408
rect 10367 3344 10419 3350
rect 8589 3089 9024 3135
rect 8537 3080 8589 3086
rect 6210 165 7286 3042
rect 9409 2338 9461 2344
rect 9403 2289 9409 2335
rect 10450 2335 10496 4417
rect 11839 3902 11891 3908
rect 11839 3844 11891 3850
rect 13555 3902 13607 3908
rect 13555 3844 13607 3850
rect 10981 2902 11033 2908
rect 10981 2844 11033 2850
rect 12697 2902 12749 2908
rect 12697 2844 12749 2850
rect 10881 2338 10933 2344
rect 9461 2289 10496 2335
rect 10875 2289 10881 2335
rect 9409 2280 9461 2286
rect 13638 2335 13684 4417
rect 14086 3919 14462 7067
rect 14858 4319 15234 7067
rect 15630 4319 16006 7067
rect 17929 4457 17981 4463
rect 17923 4408 17929 4454
rect 18975 4457 19027 4463
rect 17981 4408 18590 4454
rect 18969 4408 18975 4454
rect 17929 4399 17981 4405
rect 15000 4217 15228 4263
rect 15772 4217 16000 4263
rect 14228 3817 14456 3863
rect 14327 3452 14379 3458
rect 14327 3394 14379 3400
rect 14169 3352 14221 3358
rect 14169 3294 14221 3300
rect 14069 2938 14121 2944
rect 14063 2889 14069 2935
rect 14410 2935 14456 3817
rect 15099 3452 15151 3458
rect 15099 3394 15151 3400
rect 14941 3352 14993 3358
rect 14941 3294 14993 3300
rect 14121 2889 14456 2935
rect 14069 2880 14121 2886
rect 14841 2538 14893 2544
rect 14835 2489 14841 2535
rect 15182 2535 15228 4217
rect 15871 3452 15923 3458
rect 15871 3394 15923 3400
rect 15713 3352 15765 3358
rect 15713 3294 15765 3300
rect 15613 2538 15665 2544
rect 14893 2489 15228 2535
rect 15607 2489 15613 2535
rect 14841 2480 14893 2486
rect 15954 2535 16000 4217
rect 18137 3902 18189 3908
rect 16385 3857 16437 3863
rect 16379 3808 16385 3854
rect 17157 3857 17209 3863
rect 16437 3808 16772 3854
rect 17151 3808 17157 3854
rect 16385 3799 16437 3805
rect 16643 3452 16695 3458
rect 16643 3394 16695 3400
rect 16485 3352 16537 3358
rect 16485 3294 16537 3300
rect 16726 2944 16772 3808
rect 17209 3808 17544 3854
rect 18137 3844 18189 3850
rect 18353 3902 18405 3908
rect 18353 3844 18405 3850
rect 17157 3799 17209 3805
rect 17415 3452 17467 3458
rect 17415 3394 17467 3400
rect 17257 3352 17309 3358
rect 17257 3294 17309 3300
rect 17498 2944 17544 3808
rect 16544 2898 16772 2944
rect 17316 2898 17544 2944
rect 18029 2902 18081 2908
rect 18029 2844 18081 2850
rect 18245 2902 18297 2908
rect 18245 2844 18297 2850
rect 18461 2902 18513 2908
rect 18461 2844 18513 2850
rect 15665 2489 16000 2535
rect 15613 2480 15665 2486
rect 10933 2289 13684 2335
rect 10881 2280 10933 2286
rect 16402 165 16778 2842
rect 17174 165 17550 2842
rect 18544 2344 18590 4408
rect 19027 4408 19312 4454
rect 18975 4399 19027 4405
rect 19183 3452 19235 3458
rect 19183 3394 19235 3400
rect 19075 3352 19127 3358
rect 19075 3294 19127 3300
rect 19266 2344 19312 4408
rect 18080 2298 18590 2344
rect 19126 2298 19312 2344
rect 17946 165 18596 2242
rect 18992 165 19318 2242
rect 0 143 21344 165
rect 0 91 1605 143
rect 1657 91 3077 143
rect 3129 91 6293 143
rect 6345 91 18034 143
rect 18086 91 19075 143
rect 19127 91 20910 143
rect 20962 91 21344 143
rect 0 69 21344 91
<< via1 >>
rect 8023 7089 8075 7141
rect 8895 7089 8947 7141
rect 10367 7089 10419 7141
rect 12268 7089 12320 7141
rect 14327 7089 14379 7141
rect 15099 7089 15151 7141
rect 15871 7089 15923 7141
rect 21050 7089 21102 7141
rect 275 4049 327 4101
rect 957 4049 1009 4101
rect 1505 3805 1557 3857
rect 1605 3350 1657 3402
rect 2463 3350 2515 3402
rect 2977 3805 3029 3857
rect 3077 3350 3129 3402
rect 3935 3350 3987 3402
rect 6193 3605 6245 3657
rect 4449 3505 4501 3557
rect 4549 3350 4601 3402
rect 4807 3350 4859 3402
rect 5321 3505 5373 3557
rect 5421 3350 5473 3402
rect 5679 3350 5731 3402
rect 6293 3350 6345 3402
rect 7151 3350 7203 3402
rect 7765 3350 7817 3402
rect 8023 3350 8075 3402
rect 275 2650 327 2702
rect 957 2650 1009 2702
rect 7665 3086 7717 3138
rect 8637 3350 8689 3402
rect 8895 3350 8947 3402
rect 8537 3086 8589 3138
rect 9509 3350 9561 3402
rect 10367 3350 10419 3402
rect 9409 2286 9461 2338
rect 11839 3850 11891 3902
rect 13555 3850 13607 3902
rect 10981 2850 11033 2902
rect 12697 2850 12749 2902
rect 10881 2286 10933 2338
rect 17929 4405 17981 4457
rect 14327 3400 14379 3452
rect 14169 3300 14221 3352
rect 14069 2886 14121 2938
rect 15099 3400 15151 3452
rect 14941 3300 14993 3352
rect 14841 2486 14893 2538
rect 15871 3400 15923 3452
rect 15713 3300 15765 3352
rect 15613 2486 15665 2538
rect 16385 3805 16437 3857
rect 16643 3400 16695 3452
rect 16485 3300 16537 3352
rect 17157 3805 17209 3857
rect 18137 3850 18189 3902
rect 18353 3850 18405 3902
rect 17415 3400 17467 3452
rect 17257 3300 17309 3352
rect 18029 2850 18081 2902
rect 18245 2850 18297 2902
rect 18461 2850 18513 2902
rect 18975 4405 19027 4457
rect 19183 3400 19235 3452
rect 19075 3300 19127 3352
rect 1605 91 1657 143
rect 3077 91 3129 143
rect 6293 91 6345 143
rect 18034 91 18086 143
rect 19075 91 19127 143
rect 20910 91 20962 143
<< metal2 >>
rect 8017 7141 8081 7147
rect 8017 7089 8023 7141
rect 8075 7089 8081 7141
rect 6187 6923 6251 6935
rect 6187 6867 6191 6923
rect 6247 6867 6251 6923
rect 2457 6743 2521 6755
rect 2457 6687 2461 6743
rect 2517 6687 2521 6743
rect 269 6203 333 6215
rect 269 6147 273 6203
rect 329 6147 333 6203
rect 269 4101 333 6147
rect 269 4049 275 4101
rect 327 4049 333 4101
rect 269 4043 333 4049
rect 951 6023 1015 6035
rect 951 5967 955 6023
rect 1011 5967 1015 6023
rect 951 4101 1015 5967
rect 951 4049 957 4101
rect 1009 4049 1015 4101
rect 951 4043 1015 4049
rect 1499 5483 1563 5495
rect 1499 5427 1503 5483
rect 1559 5427 1563 5483
rect 1499 3857 1563 5427
rect 1499 3805 1505 3857
rect 1557 3805 1563 3857
rect 1499 3799 1563 3805
rect 1599 3402 1663 3408
rect 1599 3350 1605 3402
rect 1657 3350 1663 3402
rect 269 2702 333 2708
rect 269 2650 275 2702
rect 327 2650 333 2702
rect 269 1265 333 2650
rect 951 2702 1015 2708
rect 951 2650 957 2702
rect 1009 2650 1015 2702
rect 951 1445 1015 2650
rect 951 1389 955 1445
rect 1011 1389 1015 1445
rect 951 1377 1015 1389
rect 269 1209 273 1265
rect 329 1209 333 1265
rect 269 1197 333 1209
rect 1599 143 1663 3350
rect 2457 3402 2521 6687
rect 3929 6743 3993 6755
rect 3929 6687 3933 6743
rect 3989 6687 3993 6743
rect 2971 5303 3035 5315
rect 2971 5247 2975 5303
rect 3031 5247 3035 5303
rect 2971 3857 3035 5247
rect 2971 3805 2977 3857
rect 3029 3805 3035 3857
rect 2971 3799 3035 3805
rect 2457 3350 2463 3402
rect 2515 3350 2521 3402
rect 2457 3344 2521 3350
rect 3071 3402 3135 3408
rect 3071 3350 3077 3402
rect 3129 3350 3135 3402
rect 1599 91 1605 143
rect 1657 91 1663 143
rect 1599 85 1663 91
rect 3071 143 3135 3350
rect 3929 3402 3993 6687
rect 5673 5663 5737 5675
rect 5673 5607 5677 5663
rect 5733 5607 5737 5663
rect 4443 5483 4507 5495
rect 4443 5427 4447 5483
rect 4503 5427 4507 5483
rect 4443 3557 4507 5427
rect 5315 5303 5379 5315
rect 5315 5247 5319 5303
rect 5375 5247 5379 5303
rect 4443 3505 4449 3557
rect 4501 3505 4507 3557
rect 4443 3499 4507 3505
rect 4801 5123 4865 5135
rect 4801 5067 4805 5123
rect 4861 5067 4865 5123
rect 3929 3350 3935 3402
rect 3987 3350 3993 3402
rect 3929 3344 3993 3350
rect 4543 3402 4607 3408
rect 4543 3350 4549 3402
rect 4601 3350 4607 3402
rect 4543 725 4607 3350
rect 4801 3402 4865 5067
rect 5315 3557 5379 5247
rect 5315 3505 5321 3557
rect 5373 3505 5379 3557
rect 5315 3499 5379 3505
rect 4801 3350 4807 3402
rect 4859 3350 4865 3402
rect 4801 3344 4865 3350
rect 5415 3402 5479 3408
rect 5415 3350 5421 3402
rect 5473 3350 5479 3402
rect 4543 669 4547 725
rect 4603 669 4607 725
rect 4543 657 4607 669
rect 5415 725 5479 3350
rect 5673 3402 5737 5607
rect 6187 3657 6251 6867
rect 6187 3605 6193 3657
rect 6245 3605 6251 3657
rect 6187 3599 6251 3605
rect 7145 6383 7209 6395
rect 7145 6327 7149 6383
rect 7205 6327 7209 6383
rect 5673 3350 5679 3402
rect 5731 3350 5737 3402
rect 5673 3344 5737 3350
rect 6287 3402 6351 3408
rect 6287 3350 6293 3402
rect 6345 3350 6351 3402
rect 5415 669 5419 725
rect 5475 669 5479 725
rect 5415 657 5479 669
rect 3071 91 3077 143
rect 3129 91 3135 143
rect 3071 85 3135 91
rect 6287 143 6351 3350
rect 7145 3402 7209 6327
rect 7145 3350 7151 3402
rect 7203 3350 7209 3402
rect 7145 3344 7209 3350
rect 7659 5123 7723 5135
rect 7659 5067 7663 5123
rect 7719 5067 7723 5123
rect 7659 3138 7723 5067
rect 7659 3086 7665 3138
rect 7717 3086 7723 3138
rect 7659 3080 7723 3086
rect 7759 3402 7823 3408
rect 7759 3350 7765 3402
rect 7817 3350 7823 3402
rect 7759 1625 7823 3350
rect 8017 3402 8081 7089
rect 8889 7141 8953 7147
rect 8889 7089 8895 7141
rect 8947 7089 8953 7141
rect 8017 3350 8023 3402
rect 8075 3350 8081 3402
rect 8017 3344 8081 3350
rect 8531 5123 8595 5135
rect 8531 5067 8535 5123
rect 8591 5067 8595 5123
rect 8531 3138 8595 5067
rect 8531 3086 8537 3138
rect 8589 3086 8595 3138
rect 8531 3080 8595 3086
rect 8631 3402 8695 3408
rect 8631 3350 8637 3402
rect 8689 3350 8695 3402
rect 7759 1569 7763 1625
rect 7819 1569 7823 1625
rect 7759 1557 7823 1569
rect 8631 1085 8695 3350
rect 8889 3402 8953 7089
rect 10361 7141 10425 7147
rect 10361 7089 10367 7141
rect 10419 7089 10425 7141
rect 8889 3350 8895 3402
rect 8947 3350 8953 3402
rect 8889 3344 8953 3350
rect 9403 5123 9467 5135
rect 9403 5067 9407 5123
rect 9463 5067 9467 5123
rect 9403 2338 9467 5067
rect 9403 2286 9409 2338
rect 9461 2286 9467 2338
rect 9403 2280 9467 2286
rect 9503 3402 9567 3408
rect 9503 3350 9509 3402
rect 9561 3350 9567 3402
rect 8631 1029 8635 1085
rect 8691 1029 8695 1085
rect 8631 1017 8695 1029
rect 9503 365 9567 3350
rect 10361 3402 10425 7089
rect 12262 7141 12326 7147
rect 12262 7089 12268 7141
rect 12320 7089 12326 7141
rect 10361 3350 10367 3402
rect 10419 3350 10425 3402
rect 10361 3344 10425 3350
rect 10875 5663 10939 5675
rect 10875 5607 10879 5663
rect 10935 5607 10939 5663
rect 10875 2338 10939 5607
rect 12262 3908 12326 7089
rect 14321 7141 14385 7147
rect 14321 7089 14327 7141
rect 14379 7089 14385 7141
rect 14063 5843 14127 5855
rect 14063 5787 14067 5843
rect 14123 5787 14127 5843
rect 10980 3902 13608 3908
rect 10980 3850 11839 3902
rect 11891 3850 13555 3902
rect 13607 3850 13608 3902
rect 10980 3844 13608 3850
rect 14063 2938 14127 5787
rect 14321 3452 14385 7089
rect 15093 7141 15157 7147
rect 15093 7089 15099 7141
rect 15151 7089 15157 7141
rect 14321 3400 14327 3452
rect 14379 3400 14385 3452
rect 14321 3394 14385 3400
rect 14835 5843 14899 5855
rect 14835 5787 14839 5843
rect 14895 5787 14899 5843
rect 10875 2286 10881 2338
rect 10933 2286 10939 2338
rect 10875 2280 10939 2286
rect 10980 2902 13608 2908
rect 10980 2850 10981 2902
rect 11033 2850 12697 2902
rect 12749 2850 13608 2902
rect 14063 2886 14069 2938
rect 14121 2886 14127 2938
rect 14063 2880 14127 2886
rect 14163 3352 14227 3358
rect 14163 3300 14169 3352
rect 14221 3300 14227 3352
rect 10980 2844 13608 2850
rect 9503 309 9507 365
rect 9563 309 9567 365
rect 9503 297 9567 309
rect 10980 365 11044 2844
rect 14163 905 14227 3300
rect 14835 2538 14899 5787
rect 15093 3452 15157 7089
rect 15865 7141 15929 7147
rect 15865 7089 15871 7141
rect 15923 7089 15929 7141
rect 15093 3400 15099 3452
rect 15151 3400 15157 3452
rect 15093 3394 15157 3400
rect 15607 5843 15671 5855
rect 15607 5787 15611 5843
rect 15667 5787 15671 5843
rect 14835 2486 14841 2538
rect 14893 2486 14899 2538
rect 14835 2480 14899 2486
rect 14935 3352 14999 3358
rect 14935 3300 14941 3352
rect 14993 3300 14999 3352
rect 14935 1805 14999 3300
rect 15607 2538 15671 5787
rect 15865 3452 15929 7089
rect 21044 7141 21108 7147
rect 21044 7089 21050 7141
rect 21102 7089 21108 7141
rect 17923 6923 17987 6935
rect 17923 6867 17927 6923
rect 17983 6867 17987 6923
rect 16379 5663 16443 5675
rect 16379 5607 16383 5663
rect 16439 5607 16443 5663
rect 16379 3857 16443 5607
rect 17151 5123 17215 5135
rect 17151 5067 17155 5123
rect 17211 5067 17215 5123
rect 16379 3805 16385 3857
rect 16437 3805 16443 3857
rect 16379 3799 16443 3805
rect 16637 4943 16701 4955
rect 16637 4887 16641 4943
rect 16697 4887 16701 4943
rect 15865 3400 15871 3452
rect 15923 3400 15929 3452
rect 15865 3394 15929 3400
rect 16637 3452 16701 4887
rect 17151 3857 17215 5067
rect 17151 3805 17157 3857
rect 17209 3805 17215 3857
rect 17151 3799 17215 3805
rect 17409 4763 17473 4775
rect 17409 4707 17413 4763
rect 17469 4707 17473 4763
rect 16637 3400 16643 3452
rect 16695 3400 16701 3452
rect 16637 3394 16701 3400
rect 17409 3452 17473 4707
rect 17923 4457 17987 6867
rect 18969 6923 19033 6935
rect 18969 6867 18973 6923
rect 19029 6867 19033 6923
rect 17923 4405 17929 4457
rect 17981 4405 17987 4457
rect 17923 4399 17987 4405
rect 18239 6563 18303 6575
rect 18239 6507 18243 6563
rect 18299 6507 18303 6563
rect 18239 3908 18303 6507
rect 18969 4457 19033 6867
rect 20904 6743 20968 6755
rect 20904 6687 20908 6743
rect 20964 6687 20968 6743
rect 20764 6563 20828 6575
rect 20764 6507 20768 6563
rect 20824 6507 20828 6563
rect 20624 6383 20688 6395
rect 20624 6327 20628 6383
rect 20684 6327 20688 6383
rect 18969 4405 18975 4457
rect 19027 4405 19033 4457
rect 18969 4399 19033 4405
rect 19177 5843 19241 5855
rect 19177 5787 19181 5843
rect 19237 5787 19241 5843
rect 18028 3902 18514 3908
rect 18028 3850 18137 3902
rect 18189 3850 18353 3902
rect 18405 3850 18514 3902
rect 18028 3844 18514 3850
rect 17409 3400 17415 3452
rect 17467 3400 17473 3452
rect 17409 3394 17473 3400
rect 19177 3452 19241 5787
rect 20484 5843 20548 5855
rect 20484 5787 20488 5843
rect 20544 5787 20548 5843
rect 20344 5663 20408 5675
rect 20344 5607 20348 5663
rect 20404 5607 20408 5663
rect 20204 5483 20268 5495
rect 20204 5427 20208 5483
rect 20264 5427 20268 5483
rect 20064 5303 20128 5315
rect 20064 5247 20068 5303
rect 20124 5247 20128 5303
rect 19924 5123 19988 5135
rect 19924 5067 19928 5123
rect 19984 5067 19988 5123
rect 19784 4943 19848 4955
rect 19784 4887 19788 4943
rect 19844 4887 19848 4943
rect 19177 3400 19183 3452
rect 19235 3400 19241 3452
rect 19177 3394 19241 3400
rect 19644 4763 19708 4775
rect 19644 4707 19648 4763
rect 19704 4707 19708 4763
rect 15607 2486 15613 2538
rect 15665 2486 15671 2538
rect 15607 2480 15671 2486
rect 15707 3352 15771 3358
rect 15707 3300 15713 3352
rect 15765 3300 15771 3352
rect 15707 1985 15771 3300
rect 15707 1929 15711 1985
rect 15767 1929 15771 1985
rect 15707 1917 15771 1929
rect 16479 3352 16543 3358
rect 16479 3300 16485 3352
rect 16537 3300 16543 3352
rect 14935 1749 14939 1805
rect 14995 1749 14999 1805
rect 14935 1737 14999 1749
rect 14163 849 14167 905
rect 14223 849 14227 905
rect 14163 837 14227 849
rect 16479 545 16543 3300
rect 16479 489 16483 545
rect 16539 489 16543 545
rect 16479 477 16543 489
rect 17251 3352 17315 3358
rect 17251 3300 17257 3352
rect 17309 3300 17315 3352
rect 17251 545 17315 3300
rect 19069 3352 19133 3358
rect 19069 3300 19075 3352
rect 19127 3300 19133 3352
rect 17251 489 17255 545
rect 17311 489 17315 545
rect 17251 477 17315 489
rect 18028 2902 18514 2908
rect 18028 2850 18029 2902
rect 18081 2850 18245 2902
rect 18297 2850 18461 2902
rect 18513 2850 18514 2902
rect 18028 2844 18514 2850
rect 10980 309 10984 365
rect 11040 309 11044 365
rect 10980 297 11044 309
rect 6287 91 6293 143
rect 6345 91 6351 143
rect 6287 85 6351 91
rect 18028 143 18092 2844
rect 18028 91 18034 143
rect 18086 91 18092 143
rect 18028 85 18092 91
rect 19069 143 19133 3300
rect 19644 1985 19708 4707
rect 19644 1929 19648 1985
rect 19704 1929 19708 1985
rect 19644 1917 19708 1929
rect 19784 1805 19848 4887
rect 19784 1749 19788 1805
rect 19844 1749 19848 1805
rect 19784 1737 19848 1749
rect 19924 1625 19988 5067
rect 19924 1569 19928 1625
rect 19984 1569 19988 1625
rect 19924 1557 19988 1569
rect 20064 1445 20128 5247
rect 20064 1389 20068 1445
rect 20124 1389 20128 1445
rect 20064 1377 20128 1389
rect 20204 1265 20268 5427
rect 20204 1209 20208 1265
rect 20264 1209 20268 1265
rect 20204 1197 20268 1209
rect 20344 1085 20408 5607
rect 20344 1029 20348 1085
rect 20404 1029 20408 1085
rect 20344 1017 20408 1029
rect 20484 905 20548 5787
rect 20484 849 20488 905
rect 20544 849 20548 905
rect 20484 837 20548 849
rect 20624 725 20688 6327
rect 20624 669 20628 725
rect 20684 669 20688 725
rect 20624 657 20688 669
rect 20764 545 20828 6507
rect 20764 489 20768 545
rect 20824 489 20828 545
rect 20764 477 20828 489
rect 19069 91 19075 143
rect 19127 91 19133 143
rect 19069 85 19133 91
rect 20904 143 20968 6687
rect 21044 365 21108 7089
rect 21044 309 21048 365
rect 21104 309 21108 365
rect 21044 297 21108 309
rect 20904 91 20910 143
rect 20962 91 20968 143
rect 20904 85 20968 91
<< via2 >>
rect 6191 6867 6247 6923
rect 2461 6687 2517 6743
rect 273 6147 329 6203
rect 955 5967 1011 6023
rect 1503 5427 1559 5483
rect 955 1389 1011 1445
rect 273 1209 329 1265
rect 3933 6687 3989 6743
rect 2975 5247 3031 5303
rect 5677 5607 5733 5663
rect 4447 5427 4503 5483
rect 5319 5247 5375 5303
rect 4805 5067 4861 5123
rect 4547 669 4603 725
rect 7149 6327 7205 6383
rect 5419 669 5475 725
rect 7663 5067 7719 5123
rect 8535 5067 8591 5123
rect 7763 1569 7819 1625
rect 9407 5067 9463 5123
rect 8635 1029 8691 1085
rect 10879 5607 10935 5663
rect 14067 5787 14123 5843
rect 14839 5787 14895 5843
rect 9507 309 9563 365
rect 15611 5787 15667 5843
rect 17927 6867 17983 6923
rect 16383 5607 16439 5663
rect 17155 5067 17211 5123
rect 16641 4887 16697 4943
rect 17413 4707 17469 4763
rect 18973 6867 19029 6923
rect 18243 6507 18299 6563
rect 20908 6687 20964 6743
rect 20768 6507 20824 6563
rect 20628 6327 20684 6383
rect 19181 5787 19237 5843
rect 20488 5787 20544 5843
rect 20348 5607 20404 5663
rect 20208 5427 20264 5483
rect 20068 5247 20124 5303
rect 19928 5067 19984 5123
rect 19788 4887 19844 4943
rect 19648 4707 19704 4763
rect 15711 1929 15767 1985
rect 14939 1749 14995 1805
rect 14167 849 14223 905
rect 16483 489 16539 545
rect 17255 489 17311 545
rect 10984 309 11040 365
rect 19648 1929 19704 1985
rect 19788 1749 19844 1805
rect 19928 1569 19984 1625
rect 20068 1389 20124 1445
rect 20208 1209 20264 1265
rect 20348 1029 20404 1085
rect 20488 849 20544 905
rect 20628 669 20684 725
rect 20768 489 20824 545
rect 21048 309 21104 365
<< metal3 >>
rect 6169 6923 19051 6945
rect 6169 6867 6191 6923
rect 6247 6867 17927 6923
rect 17983 6867 18973 6923
rect 19029 6867 19051 6923
rect 6169 6845 19051 6867
rect 2439 6743 20986 6765
rect 2439 6687 2461 6743
rect 2517 6687 3933 6743
rect 3989 6687 20908 6743
rect 20964 6687 20986 6743
rect 2439 6665 20986 6687
rect 18221 6563 20846 6585
rect 18221 6507 18243 6563
rect 18299 6507 20768 6563
rect 20824 6507 20846 6563
rect 18221 6485 20846 6507
rect 7127 6383 20706 6405
rect 7127 6327 7149 6383
rect 7205 6327 20628 6383
rect 20684 6327 20706 6383
rect 7127 6305 20706 6327
rect 251 6203 351 6225
rect 251 6147 273 6203
rect 329 6147 351 6203
rect 251 6125 351 6147
rect 933 6023 1033 6045
rect 933 5967 955 6023
rect 1011 5967 1033 6023
rect 933 5945 1033 5967
rect 14045 5843 20566 5865
rect 14045 5787 14067 5843
rect 14123 5787 14839 5843
rect 14895 5787 15611 5843
rect 15667 5787 19181 5843
rect 19237 5787 20488 5843
rect 20544 5787 20566 5843
rect 14045 5765 20566 5787
rect 5655 5663 20426 5685
rect 5655 5607 5677 5663
rect 5733 5607 10879 5663
rect 10935 5607 16383 5663
rect 16439 5607 20348 5663
rect 20404 5607 20426 5663
rect 5655 5585 20426 5607
rect 1481 5483 20286 5505
rect 1481 5427 1503 5483
rect 1559 5427 4447 5483
rect 4503 5427 20208 5483
rect 20264 5427 20286 5483
rect 1481 5405 20286 5427
rect 2953 5303 20146 5325
rect 2953 5247 2975 5303
rect 3031 5247 5319 5303
rect 5375 5247 20068 5303
rect 20124 5247 20146 5303
rect 2953 5225 20146 5247
rect 4783 5123 20006 5145
rect 4783 5067 4805 5123
rect 4861 5067 7663 5123
rect 7719 5067 8535 5123
rect 8591 5067 9407 5123
rect 9463 5067 17155 5123
rect 17211 5067 19928 5123
rect 19984 5067 20006 5123
rect 4783 5045 20006 5067
rect 16619 4943 19866 4965
rect 16619 4887 16641 4943
rect 16697 4887 19788 4943
rect 19844 4887 19866 4943
rect 16619 4865 19866 4887
rect 17391 4763 19726 4785
rect 17391 4707 17413 4763
rect 17469 4707 19648 4763
rect 19704 4707 19726 4763
rect 17391 4685 19726 4707
rect 15689 1985 19726 2007
rect 15689 1929 15711 1985
rect 15767 1929 19648 1985
rect 19704 1929 19726 1985
rect 15689 1907 19726 1929
rect 14917 1805 19866 1827
rect 14917 1749 14939 1805
rect 14995 1749 19788 1805
rect 19844 1749 19866 1805
rect 14917 1727 19866 1749
rect 7741 1625 20006 1647
rect 7741 1569 7763 1625
rect 7819 1569 19928 1625
rect 19984 1569 20006 1625
rect 7741 1547 20006 1569
rect 933 1445 20146 1467
rect 933 1389 955 1445
rect 1011 1389 20068 1445
rect 20124 1389 20146 1445
rect 933 1367 20146 1389
rect 251 1265 20286 1287
rect 251 1209 273 1265
rect 329 1209 20208 1265
rect 20264 1209 20286 1265
rect 251 1187 20286 1209
rect 8613 1085 20426 1107
rect 8613 1029 8635 1085
rect 8691 1029 20348 1085
rect 20404 1029 20426 1085
rect 8613 1007 20426 1029
rect 14145 905 20566 927
rect 14145 849 14167 905
rect 14223 849 20488 905
rect 20544 849 20566 905
rect 14145 827 20566 849
rect 4525 725 20706 747
rect 4525 669 4547 725
rect 4603 669 5419 725
rect 5475 669 20628 725
rect 20684 669 20706 725
rect 4525 647 20706 669
rect 16461 545 20846 567
rect 16461 489 16483 545
rect 16539 489 17255 545
rect 17311 489 20768 545
rect 20824 489 20846 545
rect 16461 467 20846 489
rect 9485 365 21126 387
rect 9485 309 9507 365
rect 9563 309 10984 365
rect 11040 309 21048 365
rect 21104 309 21126 365
rect 9485 287 21126 309
use sky130_fd_pr__nfet_01v8_NTKBPW  MA1
timestamp 1797441159
transform 1 0 4704 0 1 3376
box -296 -310 296 310
use sky130_fd_pr__nfet_01v8_NTKBPW  MA2
timestamp 1797441159
transform 1 0 5576 0 1 3376
box -296 -310 296 310
use sky130_fd_pr__nfet_01v8_lvt_NVRL8W  MAT
timestamp 1797441158
transform 1 0 6748 0 1 3376
box -596 -410 596 410
use sky130_fd_pr__nfet_01v8_lvt_R57RP6  MB
timestamp 1797441159
transform 1 0 19155 0 1 3376
box -221 -1210 221 1210
use sky130_fd_pr__pfet_01v8_lvt_4YZZ2H  MCD
timestamp 1797441159
transform 1 0 9964 0 1 3376
box -596 -1219 596 1219
use sky130_fd_pr__nfet_01v8_lvt_NVR4FW  MCN
timestamp 1797441159
transform 1 0 3532 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__pfet_01v8_lvt_KPZR46  MCO
timestamp 1797441159
transform 1 0 12294 0 1 3376
box -1454 -1219 1454 1219
use sky130_fd_pr__nfet_01v8_lvt_NVR4FW  MCP
timestamp 1797441159
transform 1 0 2060 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__pfet_01v8_lvt_84VCCG  MP1
timestamp 1797441159
transform 1 0 7920 0 1 3376
box -296 -419 296 419
use sky130_fd_pr__pfet_01v8_lvt_84VCCG  MP2
timestamp 1797441159
transform 1 0 8792 0 1 3376
box -296 -419 296 419
use sky130_fd_pr__pfet_01v8_lvt_TVAMNK  MPB
timestamp 1797441159
transform 1 0 14274 0 1 3376
box -246 -619 246 619
use sky130_fd_pr__pfet_01v8_lvt_TVS9QG  MPS1
timestamp 1797441159
transform 1 0 15046 0 1 3376
box -246 -1019 246 1019
use sky130_fd_pr__pfet_01v8_lvt_TVS9QG  MPS2
timestamp 1797441159
transform 1 0 15818 0 1 3376
box -246 -1019 246 1019
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ1
timestamp 1797441159
transform 1 0 16590 0 1 3376
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ2
timestamp 1797441159
transform 1 0 17362 0 1 3376
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_5NCRPE  MQT
timestamp 1797441159
transform 1 0 18271 0 1 3376
box -383 -1210 383 1210
use sky130_fd_pr__res_xhigh_po_0p35_2JSHQB  RN
timestamp 1797441159
transform 1 0 983 0 1 3376
box -201 -1082 201 1082
use sky130_fd_pr__res_xhigh_po_0p35_2JSHQB  RP
timestamp 1797441159
transform 1 0 301 0 1 3376
box -201 -1082 201 1082
<< labels >>
rlabel metal1 0 69 21344 165 0 vss
port 7 nsew power bidirectional
rlabel metal1 0 7067 21344 7163 0 vdd
port 6 nsew power bidirectional
rlabel metal3 251 6125 351 6225 0 sp
port 1 nsew signal bidirectional
rlabel metal3 933 5945 1033 6045 0 sn
port 2 nsew signal bidirectional
rlabel metal3 16619 4865 19866 4965 0 cp
port 3 nsew signal bidirectional
rlabel metal3 17391 4685 19726 4785 0 cn
port 4 nsew signal bidirectional
rlabel metal3 6169 6845 19051 6945 0 vtb
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 21344 7176
<< end >>
