magic
tech sky130A
magscale 1 2
timestamp 1797441351
<< checkpaint >>
rect -1260 5807 23524 8423
rect -1009 5718 23296 5807
rect -1160 2479 23296 5718
rect -2714 1647 23296 2479
rect -2714 1425 23314 1647
rect -2714 -1191 23524 1425
rect -2714 -2479 2714 -1191
<< metal1 >>
rect 0 7141 22264 7163
rect 0 7089 9823 7141
rect 9875 7089 11295 7141
rect 11347 7089 13196 7141
rect 13248 7089 15255 7141
rect 15307 7089 16027 7141
rect 16079 7089 16799 7141
rect 16851 7089 21978 7141
rect 22030 7089 22264 7141
rect 0 7067 22264 7089
rect 8882 4319 9958 7067
rect 10354 4319 11430 7067
rect 11826 4519 14618 7067
rect 11968 4417 14612 4463
rect 9024 4217 9952 4263
rect 10496 4217 11424 4263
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
rect 4449 3857 4501 3863
rect 3029 3808 4064 3854
rect 4443 3808 4449 3854
rect 2977 3799 3029 3805
rect 3077 3402 3129 3408
rect 3077 3344 3129 3350
rect 3935 3402 3987 3408
rect 3935 3344 3987 3350
rect 4018 2944 4064 3808
rect 5921 3857 5973 3863
rect 4501 3808 5536 3854
rect 5915 3808 5921 3854
rect 4449 3799 4501 3805
rect 4549 3402 4601 3408
rect 4549 3344 4601 3350
rect 5407 3402 5459 3408
rect 5407 3344 5459 3350
rect 5490 2944 5536 3808
rect 5973 3808 7008 3854
rect 5921 3799 5973 3805
rect 6021 3402 6073 3408
rect 6021 3344 6073 3350
rect 6879 3402 6931 3408
rect 6879 3344 6931 3350
rect 6962 2944 7008 3808
rect 7393 3657 7445 3663
rect 7387 3608 7393 3654
rect 7445 3608 8480 3654
rect 7393 3599 7445 3605
rect 7493 3402 7545 3408
rect 7493 3344 7545 3350
rect 8351 3402 8403 3408
rect 8351 3344 8403 3350
rect 8434 3144 8480 3608
rect 8965 3402 9017 3408
rect 8965 3344 9017 3350
rect 9823 3402 9875 3408
rect 9823 3344 9875 3350
rect 7552 3098 8480 3144
rect 1664 2898 2592 2944
rect 3136 2898 4064 2944
rect 4608 2898 5536 2944
rect 6080 2898 7008 2944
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
rect 4466 165 5542 2842
rect 5938 165 7014 2842
rect 7410 165 8486 3042
rect 8865 2538 8917 2544
rect 8859 2489 8865 2535
rect 9906 2535 9952 4217
rect 10437 3402 10489 3408
rect 10437 3344 10489 3350
rect 11295 3402 11347 3408
rect 11295 3344 11347 3350
rect 10337 2538 10389 2544
rect 8917 2489 9952 2535
rect 10331 2489 10337 2535
rect 8865 2480 8917 2486
rect 11378 2535 11424 4217
rect 12767 3902 12819 3908
rect 12767 3844 12819 3850
rect 14483 3902 14535 3908
rect 14483 3844 14535 3850
rect 11909 2902 11961 2908
rect 11909 2844 11961 2850
rect 13625 2902 13677 2908
rect 13625 2844 13677 2850
rect 10389 2489 11424 2535
rect 10337 2480 10389 2486
rect 11809 2338 11861 2344
rect 11803 2289 11809 2335
rect 14566 2335 14612 4417
rect 15014 3919 15390 7067
rect 15786 4319 16162 7067
rect 16558 4319 16934 7067
rect 18857 4457 18909 4463
rect 18851 4408 18857 4454
rect 19903 4457 19955 4463
rect 18909 4408 19518 4454
rect 19897 4408 19903 4454
rect 18857 4399 18909 4405
rect 15928 4217 16156 4263
rect 16700 4217 16928 4263
rect 15156 3817 15384 3863
rect 15255 3452 15307 3458
rect 15255 3394 15307 3400
rect 15097 3352 15149 3358
rect 15097 3294 15149 3300
rect 14997 2938 15049 2944
rect 14991 2889 14997 2935
rect 15338 2935 15384 3817
rect 16027 3452 16079 3458
rect 16027 3394 16079 3400
rect 15869 3352 15921 3358
rect 15869 3294 15921 3300
rect 15049 2889 15384 2935
rect 14997 2880 15049 2886
rect 15769 2538 15821 2544
rect 15763 2489 15769 2535
rect 16110 2535 16156 4217
rect 16799 3452 16851 3458
rect 16799 3394 16851 3400
rect 16641 3352 16693 3358
rect 16641 3294 16693 3300
rect 16541 2538 16593 2544
rect 15821 2489 16156 2535
rect 16535 2489 16541 2535
rect 15769 2480 15821 2486
rect 16882 2535 16928 4217
rect 19065 3902 19117 3908
rect 17313 3857 17365 3863
rect 17307 3808 17313 3854
rect 18085 3857 18137 3863
rect 17365 3808 17700 3854
rect 18079 3808 18085 3854
rect 17313 3799 17365 3805
rect 17571 3452 17623 3458
rect 17571 3394 17623 3400
rect 17413 3352 17465 3358
rect 17413 3294 17465 3300
rect 17654 2944 17700 3808
rect 18137 3808 18472 3854
rect 19065 3844 19117 3850
rect 19281 3902 19333 3908
rect 19281 3844 19333 3850
rect 18085 3799 18137 3805
rect 18343 3452 18395 3458
rect 18343 3394 18395 3400
rect 18185 3352 18237 3358
rect 18185 3294 18237 3300
rect 18426 2944 18472 3808
rect 17472 2898 17700 2944
rect 18244 2898 18472 2944
rect 18957 2902 19009 2908
rect 18957 2844 19009 2850
rect 19173 2902 19225 2908
rect 19173 2844 19225 2850
rect 19389 2902 19441 2908
rect 19389 2844 19441 2850
rect 16593 2489 16928 2535
rect 16541 2480 16593 2486
rect 11861 2289 14612 2335
rect 11809 2280 11861 2286
rect 17330 165 17706 2842
rect 18102 165 18478 2842
rect 19472 2344 19518 4408
rect 19955 4408 20240 4454
rect 19903 4399 19955 4405
rect 20111 3452 20163 3458
rect 20111 3394 20163 3400
rect 20003 3352 20055 3358
rect 20003 3294 20055 3300
rect 20194 2344 20240 4408
rect 19008 2298 19518 2344
rect 20054 2298 20240 2344
rect 18874 165 19524 2242
rect 19920 165 20246 2242
rect 0 143 22264 165
rect 0 91 1605 143
rect 1657 91 3077 143
rect 3129 91 7493 143
rect 7545 91 18962 143
rect 19014 91 20003 143
rect 20055 91 21838 143
rect 21890 91 22264 143
rect 0 69 22264 91
<< via1 >>
rect 9823 7089 9875 7141
rect 11295 7089 11347 7141
rect 13196 7089 13248 7141
rect 15255 7089 15307 7141
rect 16027 7089 16079 7141
rect 16799 7089 16851 7141
rect 21978 7089 22030 7141
rect 275 4049 327 4101
rect 957 4049 1009 4101
rect 1505 3805 1557 3857
rect 1605 3350 1657 3402
rect 2463 3350 2515 3402
rect 2977 3805 3029 3857
rect 3077 3350 3129 3402
rect 3935 3350 3987 3402
rect 4449 3805 4501 3857
rect 4549 3350 4601 3402
rect 5407 3350 5459 3402
rect 5921 3805 5973 3857
rect 6021 3350 6073 3402
rect 6879 3350 6931 3402
rect 7393 3605 7445 3657
rect 7493 3350 7545 3402
rect 8351 3350 8403 3402
rect 8965 3350 9017 3402
rect 9823 3350 9875 3402
rect 275 2650 327 2702
rect 957 2650 1009 2702
rect 8865 2486 8917 2538
rect 10437 3350 10489 3402
rect 11295 3350 11347 3402
rect 10337 2486 10389 2538
rect 12767 3850 12819 3902
rect 14483 3850 14535 3902
rect 11909 2850 11961 2902
rect 13625 2850 13677 2902
rect 11809 2286 11861 2338
rect 18857 4405 18909 4457
rect 15255 3400 15307 3452
rect 15097 3300 15149 3352
rect 14997 2886 15049 2938
rect 16027 3400 16079 3452
rect 15869 3300 15921 3352
rect 15769 2486 15821 2538
rect 16799 3400 16851 3452
rect 16641 3300 16693 3352
rect 16541 2486 16593 2538
rect 17313 3805 17365 3857
rect 17571 3400 17623 3452
rect 17413 3300 17465 3352
rect 18085 3805 18137 3857
rect 19065 3850 19117 3902
rect 19281 3850 19333 3902
rect 18343 3400 18395 3452
rect 18185 3300 18237 3352
rect 18957 2850 19009 2902
rect 19173 2850 19225 2902
rect 19389 2850 19441 2902
rect 19903 4405 19955 4457
rect 20111 3400 20163 3452
rect 20003 3300 20055 3352
rect 1605 91 1657 143
rect 3077 91 3129 143
rect 7493 91 7545 143
rect 18962 91 19014 143
rect 20003 91 20055 143
rect 21838 91 21890 143
<< metal2 >>
rect 9817 7141 9881 7147
rect 9817 7089 9823 7141
rect 9875 7089 9881 7141
rect 7387 6923 7451 6935
rect 7387 6867 7391 6923
rect 7447 6867 7451 6923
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
rect 6873 5663 6937 5675
rect 6873 5607 6877 5663
rect 6933 5607 6937 5663
rect 4443 5483 4507 5495
rect 4443 5427 4447 5483
rect 4503 5427 4507 5483
rect 4443 3857 4507 5427
rect 5915 5303 5979 5315
rect 5915 5247 5919 5303
rect 5975 5247 5979 5303
rect 4443 3805 4449 3857
rect 4501 3805 4507 3857
rect 4443 3799 4507 3805
rect 5401 5123 5465 5135
rect 5401 5067 5405 5123
rect 5461 5067 5465 5123
rect 3929 3350 3935 3402
rect 3987 3350 3993 3402
rect 3929 3344 3993 3350
rect 4543 3402 4607 3408
rect 4543 3350 4549 3402
rect 4601 3350 4607 3402
rect 4543 725 4607 3350
rect 5401 3402 5465 5067
rect 5915 3857 5979 5247
rect 5915 3805 5921 3857
rect 5973 3805 5979 3857
rect 5915 3799 5979 3805
rect 5401 3350 5407 3402
rect 5459 3350 5465 3402
rect 5401 3344 5465 3350
rect 6015 3402 6079 3408
rect 6015 3350 6021 3402
rect 6073 3350 6079 3402
rect 4543 669 4547 725
rect 4603 669 4607 725
rect 4543 657 4607 669
rect 6015 725 6079 3350
rect 6873 3402 6937 5607
rect 7387 3657 7451 6867
rect 7387 3605 7393 3657
rect 7445 3605 7451 3657
rect 7387 3599 7451 3605
rect 8345 6383 8409 6395
rect 8345 6327 8349 6383
rect 8405 6327 8409 6383
rect 6873 3350 6879 3402
rect 6931 3350 6937 3402
rect 6873 3344 6937 3350
rect 7487 3402 7551 3408
rect 7487 3350 7493 3402
rect 7545 3350 7551 3402
rect 6015 669 6019 725
rect 6075 669 6079 725
rect 6015 657 6079 669
rect 3071 91 3077 143
rect 3129 91 3135 143
rect 3071 85 3135 91
rect 7487 143 7551 3350
rect 8345 3402 8409 6327
rect 8345 3350 8351 3402
rect 8403 3350 8409 3402
rect 8345 3344 8409 3350
rect 8859 5123 8923 5135
rect 8859 5067 8863 5123
rect 8919 5067 8923 5123
rect 8859 2538 8923 5067
rect 8859 2486 8865 2538
rect 8917 2486 8923 2538
rect 8859 2480 8923 2486
rect 8959 3402 9023 3408
rect 8959 3350 8965 3402
rect 9017 3350 9023 3402
rect 8959 1625 9023 3350
rect 9817 3402 9881 7089
rect 11289 7141 11353 7147
rect 11289 7089 11295 7141
rect 11347 7089 11353 7141
rect 9817 3350 9823 3402
rect 9875 3350 9881 3402
rect 9817 3344 9881 3350
rect 10331 5123 10395 5135
rect 10331 5067 10335 5123
rect 10391 5067 10395 5123
rect 10331 2538 10395 5067
rect 10331 2486 10337 2538
rect 10389 2486 10395 2538
rect 10331 2480 10395 2486
rect 10431 3402 10495 3408
rect 10431 3350 10437 3402
rect 10489 3350 10495 3402
rect 8959 1569 8963 1625
rect 9019 1569 9023 1625
rect 8959 1557 9023 1569
rect 10431 1085 10495 3350
rect 11289 3402 11353 7089
rect 13190 7141 13254 7147
rect 13190 7089 13196 7141
rect 13248 7089 13254 7141
rect 11289 3350 11295 3402
rect 11347 3350 11353 3402
rect 11289 3344 11353 3350
rect 11803 5663 11867 5675
rect 11803 5607 11807 5663
rect 11863 5607 11867 5663
rect 11803 2338 11867 5607
rect 13190 3908 13254 7089
rect 15249 7141 15313 7147
rect 15249 7089 15255 7141
rect 15307 7089 15313 7141
rect 14991 5843 15055 5855
rect 14991 5787 14995 5843
rect 15051 5787 15055 5843
rect 11908 3902 14536 3908
rect 11908 3850 12767 3902
rect 12819 3850 14483 3902
rect 14535 3850 14536 3902
rect 11908 3844 14536 3850
rect 14991 2938 15055 5787
rect 15249 3452 15313 7089
rect 16021 7141 16085 7147
rect 16021 7089 16027 7141
rect 16079 7089 16085 7141
rect 15249 3400 15255 3452
rect 15307 3400 15313 3452
rect 15249 3394 15313 3400
rect 15763 5843 15827 5855
rect 15763 5787 15767 5843
rect 15823 5787 15827 5843
rect 11803 2286 11809 2338
rect 11861 2286 11867 2338
rect 11803 2280 11867 2286
rect 11908 2902 14536 2908
rect 11908 2850 11909 2902
rect 11961 2850 13625 2902
rect 13677 2850 14536 2902
rect 14991 2886 14997 2938
rect 15049 2886 15055 2938
rect 14991 2880 15055 2886
rect 15091 3352 15155 3358
rect 15091 3300 15097 3352
rect 15149 3300 15155 3352
rect 11908 2844 14536 2850
rect 10431 1029 10435 1085
rect 10491 1029 10495 1085
rect 10431 1017 10495 1029
rect 11908 365 11972 2844
rect 15091 905 15155 3300
rect 15763 2538 15827 5787
rect 16021 3452 16085 7089
rect 16793 7141 16857 7147
rect 16793 7089 16799 7141
rect 16851 7089 16857 7141
rect 16021 3400 16027 3452
rect 16079 3400 16085 3452
rect 16021 3394 16085 3400
rect 16535 5843 16599 5855
rect 16535 5787 16539 5843
rect 16595 5787 16599 5843
rect 15763 2486 15769 2538
rect 15821 2486 15827 2538
rect 15763 2480 15827 2486
rect 15863 3352 15927 3358
rect 15863 3300 15869 3352
rect 15921 3300 15927 3352
rect 15863 1805 15927 3300
rect 16535 2538 16599 5787
rect 16793 3452 16857 7089
rect 21972 7141 22036 7147
rect 21972 7089 21978 7141
rect 22030 7089 22036 7141
rect 18851 6923 18915 6935
rect 18851 6867 18855 6923
rect 18911 6867 18915 6923
rect 17307 5663 17371 5675
rect 17307 5607 17311 5663
rect 17367 5607 17371 5663
rect 17307 3857 17371 5607
rect 18079 5123 18143 5135
rect 18079 5067 18083 5123
rect 18139 5067 18143 5123
rect 17307 3805 17313 3857
rect 17365 3805 17371 3857
rect 17307 3799 17371 3805
rect 17565 4943 17629 4955
rect 17565 4887 17569 4943
rect 17625 4887 17629 4943
rect 16793 3400 16799 3452
rect 16851 3400 16857 3452
rect 16793 3394 16857 3400
rect 17565 3452 17629 4887
rect 18079 3857 18143 5067
rect 18079 3805 18085 3857
rect 18137 3805 18143 3857
rect 18079 3799 18143 3805
rect 18337 4763 18401 4775
rect 18337 4707 18341 4763
rect 18397 4707 18401 4763
rect 17565 3400 17571 3452
rect 17623 3400 17629 3452
rect 17565 3394 17629 3400
rect 18337 3452 18401 4707
rect 18851 4457 18915 6867
rect 19897 6923 19961 6935
rect 19897 6867 19901 6923
rect 19957 6867 19961 6923
rect 18851 4405 18857 4457
rect 18909 4405 18915 4457
rect 18851 4399 18915 4405
rect 19167 6563 19231 6575
rect 19167 6507 19171 6563
rect 19227 6507 19231 6563
rect 19167 3908 19231 6507
rect 19897 4457 19961 6867
rect 21832 6743 21896 6755
rect 21832 6687 21836 6743
rect 21892 6687 21896 6743
rect 21692 6563 21756 6575
rect 21692 6507 21696 6563
rect 21752 6507 21756 6563
rect 21552 6383 21616 6395
rect 21552 6327 21556 6383
rect 21612 6327 21616 6383
rect 19897 4405 19903 4457
rect 19955 4405 19961 4457
rect 19897 4399 19961 4405
rect 20105 5843 20169 5855
rect 20105 5787 20109 5843
rect 20165 5787 20169 5843
rect 18956 3902 19442 3908
rect 18956 3850 19065 3902
rect 19117 3850 19281 3902
rect 19333 3850 19442 3902
rect 18956 3844 19442 3850
rect 18337 3400 18343 3452
rect 18395 3400 18401 3452
rect 18337 3394 18401 3400
rect 20105 3452 20169 5787
rect 21412 5843 21476 5855
rect 21412 5787 21416 5843
rect 21472 5787 21476 5843
rect 21272 5663 21336 5675
rect 21272 5607 21276 5663
rect 21332 5607 21336 5663
rect 21132 5483 21196 5495
rect 21132 5427 21136 5483
rect 21192 5427 21196 5483
rect 20992 5303 21056 5315
rect 20992 5247 20996 5303
rect 21052 5247 21056 5303
rect 20852 5123 20916 5135
rect 20852 5067 20856 5123
rect 20912 5067 20916 5123
rect 20712 4943 20776 4955
rect 20712 4887 20716 4943
rect 20772 4887 20776 4943
rect 20105 3400 20111 3452
rect 20163 3400 20169 3452
rect 20105 3394 20169 3400
rect 20572 4763 20636 4775
rect 20572 4707 20576 4763
rect 20632 4707 20636 4763
rect 16535 2486 16541 2538
rect 16593 2486 16599 2538
rect 16535 2480 16599 2486
rect 16635 3352 16699 3358
rect 16635 3300 16641 3352
rect 16693 3300 16699 3352
rect 16635 1985 16699 3300
rect 16635 1929 16639 1985
rect 16695 1929 16699 1985
rect 16635 1917 16699 1929
rect 17407 3352 17471 3358
rect 17407 3300 17413 3352
rect 17465 3300 17471 3352
rect 15863 1749 15867 1805
rect 15923 1749 15927 1805
rect 15863 1737 15927 1749
rect 15091 849 15095 905
rect 15151 849 15155 905
rect 15091 837 15155 849
rect 17407 545 17471 3300
rect 17407 489 17411 545
rect 17467 489 17471 545
rect 17407 477 17471 489
rect 18179 3352 18243 3358
rect 18179 3300 18185 3352
rect 18237 3300 18243 3352
rect 18179 545 18243 3300
rect 19997 3352 20061 3358
rect 19997 3300 20003 3352
rect 20055 3300 20061 3352
rect 18179 489 18183 545
rect 18239 489 18243 545
rect 18179 477 18243 489
rect 18956 2902 19442 2908
rect 18956 2850 18957 2902
rect 19009 2850 19173 2902
rect 19225 2850 19389 2902
rect 19441 2850 19442 2902
rect 18956 2844 19442 2850
rect 11908 309 11912 365
rect 11968 309 11972 365
rect 11908 297 11972 309
rect 7487 91 7493 143
rect 7545 91 7551 143
rect 7487 85 7551 91
rect 18956 143 19020 2844
rect 18956 91 18962 143
rect 19014 91 19020 143
rect 18956 85 19020 91
rect 19997 143 20061 3300
rect 20572 1985 20636 4707
rect 20572 1929 20576 1985
rect 20632 1929 20636 1985
rect 20572 1917 20636 1929
rect 20712 1805 20776 4887
rect 20712 1749 20716 1805
rect 20772 1749 20776 1805
rect 20712 1737 20776 1749
rect 20852 1625 20916 5067
rect 20852 1569 20856 1625
rect 20912 1569 20916 1625
rect 20852 1557 20916 1569
rect 20992 1445 21056 5247
rect 20992 1389 20996 1445
rect 21052 1389 21056 1445
rect 20992 1377 21056 1389
rect 21132 1265 21196 5427
rect 21132 1209 21136 1265
rect 21192 1209 21196 1265
rect 21132 1197 21196 1209
rect 21272 1085 21336 5607
rect 21272 1029 21276 1085
rect 21332 1029 21336 1085
rect 21272 1017 21336 1029
rect 21412 905 21476 5787
rect 21412 849 21416 905
rect 21472 849 21476 905
rect 21412 837 21476 849
rect 21552 725 21616 6327
rect 21552 669 21556 725
rect 21612 669 21616 725
rect 21552 657 21616 669
rect 21692 545 21756 6507
rect 21692 489 21696 545
rect 21752 489 21756 545
rect 21692 477 21756 489
rect 19997 91 20003 143
rect 20055 91 20061 143
rect 19997 85 20061 91
rect 21832 143 21896 6687
rect 21972 365 22036 7089
rect 21972 309 21976 365
rect 22032 309 22036 365
rect 21972 297 22036 309
rect 21832 91 21838 143
rect 21890 91 21896 143
rect 21832 85 21896 91
<< via2 >>
rect 7391 6867 7447 6923
rect 2461 6687 2517 6743
rect 273 6147 329 6203
rect 955 5967 1011 6023
rect 1503 5427 1559 5483
rect 955 1389 1011 1445
rect 273 1209 329 1265
rect 3933 6687 3989 6743
rect 2975 5247 3031 5303
rect 6877 5607 6933 5663
rect 4447 5427 4503 5483
rect 5919 5247 5975 5303
rect 5405 5067 5461 5123
rect 4547 669 4603 725
rect 8349 6327 8405 6383
rect 6019 669 6075 725
rect 8863 5067 8919 5123
rect 10335 5067 10391 5123
rect 8963 1569 9019 1625
rect 11807 5607 11863 5663
rect 14995 5787 15051 5843
rect 15767 5787 15823 5843
rect 10435 1029 10491 1085
rect 16539 5787 16595 5843
rect 18855 6867 18911 6923
rect 17311 5607 17367 5663
rect 18083 5067 18139 5123
rect 17569 4887 17625 4943
rect 18341 4707 18397 4763
rect 19901 6867 19957 6923
rect 19171 6507 19227 6563
rect 21836 6687 21892 6743
rect 21696 6507 21752 6563
rect 21556 6327 21612 6383
rect 20109 5787 20165 5843
rect 21416 5787 21472 5843
rect 21276 5607 21332 5663
rect 21136 5427 21192 5483
rect 20996 5247 21052 5303
rect 20856 5067 20912 5123
rect 20716 4887 20772 4943
rect 20576 4707 20632 4763
rect 16639 1929 16695 1985
rect 15867 1749 15923 1805
rect 15095 849 15151 905
rect 17411 489 17467 545
rect 18183 489 18239 545
rect 11912 309 11968 365
rect 20576 1929 20632 1985
rect 20716 1749 20772 1805
rect 20856 1569 20912 1625
rect 20996 1389 21052 1445
rect 21136 1209 21192 1265
rect 21276 1029 21332 1085
rect 21416 849 21472 905
rect 21556 669 21612 725
rect 21696 489 21752 545
rect 21976 309 22032 365
<< metal3 >>
rect 7369 6923 19979 6945
rect 7369 6867 7391 6923
rect 7447 6867 18855 6923
rect 18911 6867 19901 6923
rect 19957 6867 19979 6923
rect 7369 6845 19979 6867
rect 2439 6743 21914 6765
rect 2439 6687 2461 6743
rect 2517 6687 3933 6743
rect 3989 6687 21836 6743
rect 21892 6687 21914 6743
rect 2439 6665 21914 6687
rect 19149 6563 21774 6585
rect 19149 6507 19171 6563
rect 19227 6507 21696 6563
rect 21752 6507 21774 6563
rect 19149 6485 21774 6507
rect 8327 6383 21634 6405
rect 8327 6327 8349 6383
rect 8405 6327 21556 6383
rect 21612 6327 21634 6383
rect 8327 6305 21634 6327
rect 251 6203 351 6225
rect 251 6147 273 6203
rect 329 6147 351 6203
rect 251 6125 351 6147
rect 933 6023 1033 6045
rect 933 5967 955 6023
rect 1011 5967 1033 6023
rect 933 5945 1033 5967
rect 14973 5843 21494 5865
rect 14973 5787 14995 5843
rect 15051 5787 15767 5843
rect 15823 5787 16539 5843
rect 16595 5787 20109 5843
rect 20165 5787 21416 5843
rect 21472 5787 21494 5843
rect 14973 5765 21494 5787
rect 6855 5663 21354 5685
rect 6855 5607 6877 5663
rect 6933 5607 11807 5663
rect 11863 5607 17311 5663
rect 17367 5607 21276 5663
rect 21332 5607 21354 5663
rect 6855 5585 21354 5607
rect 1481 5483 21214 5505
rect 1481 5427 1503 5483
rect 1559 5427 4447 5483
rect 4503 5427 21136 5483
rect 21192 5427 21214 5483
rect 1481 5405 21214 5427
rect 2953 5303 21074 5325
rect 2953 5247 2975 5303
rect 3031 5247 5919 5303
rect 5975 5247 20996 5303
rect 21052 5247 21074 5303
rect 2953 5225 21074 5247
rect 5383 5123 20934 5145
rect 5383 5067 5405 5123
rect 5461 5067 8863 5123
rect 8919 5067 10335 5123
rect 10391 5067 18083 5123
rect 18139 5067 20856 5123
rect 20912 5067 20934 5123
rect 5383 5045 20934 5067
rect 17547 4943 20794 4965
rect 17547 4887 17569 4943
rect 17625 4887 20716 4943
rect 20772 4887 20794 4943
rect 17547 4865 20794 4887
rect 18319 4763 20654 4785
rect 18319 4707 18341 4763
rect 18397 4707 20576 4763
rect 20632 4707 20654 4763
rect 18319 4685 20654 4707
rect 16617 1985 20654 2007
rect 16617 1929 16639 1985
rect 16695 1929 20576 1985
rect 20632 1929 20654 1985
rect 16617 1907 20654 1929
rect 15845 1805 20794 1827
rect 15845 1749 15867 1805
rect 15923 1749 20716 1805
rect 20772 1749 20794 1805
rect 15845 1727 20794 1749
rect 8941 1625 20934 1647
rect 8941 1569 8963 1625
rect 9019 1569 20856 1625
rect 20912 1569 20934 1625
rect 8941 1547 20934 1569
rect 933 1445 21074 1467
rect 933 1389 955 1445
rect 1011 1389 20996 1445
rect 21052 1389 21074 1445
rect 933 1367 21074 1389
rect 251 1265 21214 1287
rect 251 1209 273 1265
rect 329 1209 21136 1265
rect 21192 1209 21214 1265
rect 251 1187 21214 1209
rect 10413 1085 21354 1107
rect 10413 1029 10435 1085
rect 10491 1029 21276 1085
rect 21332 1029 21354 1085
rect 10413 1007 21354 1029
rect 15073 905 21494 927
rect 15073 849 15095 905
rect 15151 849 21416 905
rect 21472 849 21494 905
rect 15073 827 21494 849
rect 4525 725 21634 747
rect 4525 669 4547 725
rect 4603 669 6019 725
rect 6075 669 21556 725
rect 21612 669 21634 725
rect 4525 647 21634 669
rect 17389 545 21774 567
rect 17389 489 17411 545
rect 17467 489 18183 545
rect 18239 489 21696 545
rect 21752 489 21774 545
rect 17389 467 21774 489
rect 11890 365 22054 387
rect 11890 309 11912 365
rect 11968 309 21976 365
rect 22032 309 22054 365
rect 11890 287 22054 309
use sky130_fd_pr__nfet_01v8_NVR4FW  MA1
timestamp 1797441351
transform 1 0 5004 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__nfet_01v8_NVR4FW  MA2
timestamp 1797441351
transform 1 0 6476 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__nfet_01v8_lvt_NVRL8W  MAT
timestamp 1797441351
transform 1 0 7948 0 1 3376
box -596 -410 596 410
use sky130_fd_pr__nfet_01v8_lvt_R57RP6  MB
timestamp 1797441351
transform 1 0 20083 0 1 3376
box -221 -1210 221 1210
use sky130_fd_pr__nfet_01v8_lvt_NVR4FW  MCN
timestamp 1797441351
transform 1 0 3532 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__pfet_01v8_lvt_KPZR46  MCO
timestamp 1797441351
transform 1 0 13222 0 1 3376
box -1454 -1219 1454 1219
use sky130_fd_pr__nfet_01v8_lvt_NVR4FW  MCP
timestamp 1797441351
transform 1 0 2060 0 1 3376
box -596 -610 596 610
use sky130_fd_pr__pfet_01v8_lvt_8TQ2QL  MP1
timestamp 1797441351
transform 1 0 9420 0 1 3376
box -596 -1019 596 1019
use sky130_fd_pr__pfet_01v8_lvt_8TQ2QL  MP2
timestamp 1797441351
transform 1 0 10892 0 1 3376
box -596 -1019 596 1019
use sky130_fd_pr__pfet_01v8_lvt_TVAMNK  MPB
timestamp 1797441351
transform 1 0 15202 0 1 3376
box -246 -619 246 619
use sky130_fd_pr__pfet_01v8_lvt_TVS9QG  MPS1
timestamp 1797441351
transform 1 0 15974 0 1 3376
box -246 -1019 246 1019
use sky130_fd_pr__pfet_01v8_lvt_TVS9QG  MPS2
timestamp 1797441351
transform 1 0 16746 0 1 3376
box -246 -1019 246 1019
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ1
timestamp 1797441351
transform 1 0 17518 0 1 3376
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ2
timestamp 1797441351
transform 1 0 18290 0 1 3376
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_5NCRPE  MQT
timestamp 1797441351
transform 1 0 19199 0 1 3376
box -383 -1210 383 1210
use sky130_fd_pr__res_xhigh_po_0p35_2JSHQB  RN
timestamp 1797441351
transform 1 0 983 0 1 3376
box -201 -1082 201 1082
use sky130_fd_pr__res_xhigh_po_0p35_2JSHQB  RP
timestamp 1797441351
transform 1 0 301 0 1 3376
box -201 -1082 201 1082
<< labels >>
rlabel metal1 0 69 22264 165 0 vss
port 7 nsew power bidirectional
rlabel metal1 0 7067 22264 7163 0 vdd
port 6 nsew power bidirectional
rlabel metal3 251 6125 351 6225 0 sp
port 1 nsew signal bidirectional
rlabel metal3 933 5945 1033 6045 0 sn
port 2 nsew signal bidirectional
rlabel metal3 17547 4865 20794 4965 0 cp
port 3 nsew signal bidirectional
rlabel metal3 18319 4685 20654 4785 0 cn
port 4 nsew signal bidirectional
rlabel metal3 7369 6845 19979 6945 0 vtb
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 22264 7176
<< end >>
