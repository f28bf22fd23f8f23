magic
tech sky130A
magscale 1 2
timestamp 1797922473
<< checkpaint >>
rect -1260 4164 30056 6780
rect -1856 2690 1856 3870
rect 20464 3220 24176 4164
rect 24873 3220 29858 4164
rect 20464 3018 29858 3220
rect 20464 2690 29916 3018
rect -1856 1879 29916 2690
rect -2285 1356 29916 1879
rect -2285 -1260 30056 1356
rect -2285 -1879 2285 -1260
rect -1856 -3870 1856 -1879
<< metal1 >>
rect 0 5498 28796 5520
rect 0 5446 26139 5498
rect 26191 5446 26747 5498
rect 26799 5446 27605 5498
rect 27657 5446 28463 5498
rect 28515 5446 28796 5498
rect 0 5424 28796 5446
rect 22723 1466 22775 1472
rect 22723 1408 22775 1414
rect 23238 562 23296 1960
rect 23900 562 23958 1960
rect 24562 562 24620 1960
rect 25224 562 25282 1960
rect 26664 1682 28598 5424
rect 26139 1498 26191 1504
rect 26139 1440 26191 1446
rect 26747 1165 26799 1171
rect 26747 1107 26799 1113
rect 27605 1165 27657 1171
rect 27605 1107 27657 1113
rect 28463 1165 28515 1171
rect 28463 1107 28515 1113
rect 27176 701 27228 707
rect 27176 643 27228 649
rect 28034 701 28086 707
rect 28034 643 28086 649
rect 25772 528 26190 534
rect 23285 516 23337 522
rect 201 456 253 462
rect 201 398 253 404
rect 1059 456 1111 462
rect 1059 398 1111 404
rect 1473 456 1525 462
rect 1473 398 1525 404
rect 2331 456 2383 462
rect 2331 398 2383 404
rect 2745 456 2797 462
rect 2745 398 2797 404
rect 3603 456 3655 462
rect 3603 398 3655 404
rect 4017 456 4069 462
rect 4017 398 4069 404
rect 4875 456 4927 462
rect 4875 398 4927 404
rect 5289 456 5341 462
rect 5289 398 5341 404
rect 6147 456 6199 462
rect 6147 398 6199 404
rect 6561 456 6613 462
rect 6561 398 6613 404
rect 7419 456 7471 462
rect 7419 398 7471 404
rect 7833 456 7885 462
rect 7833 398 7885 404
rect 8691 456 8743 462
rect 8691 398 8743 404
rect 9105 456 9157 462
rect 9105 398 9157 404
rect 9963 456 10015 462
rect 9963 398 10015 404
rect 10377 456 10429 462
rect 10377 398 10429 404
rect 11235 456 11287 462
rect 11235 398 11287 404
rect 11649 456 11701 462
rect 11649 398 11701 404
rect 12507 456 12559 462
rect 12507 398 12559 404
rect 12921 456 12973 462
rect 12921 398 12973 404
rect 13779 456 13831 462
rect 13779 398 13831 404
rect 14193 456 14245 462
rect 14193 398 14245 404
rect 15051 456 15103 462
rect 15051 398 15103 404
rect 15465 456 15517 462
rect 15465 398 15517 404
rect 16323 456 16375 462
rect 16323 398 16375 404
rect 16737 456 16789 462
rect 16737 398 16789 404
rect 17595 456 17647 462
rect 17595 398 17647 404
rect 18009 456 18061 462
rect 18009 398 18061 404
rect 18867 456 18919 462
rect 18867 398 18919 404
rect 19281 456 19333 462
rect 19281 398 19333 404
rect 20139 456 20191 462
rect 20139 398 20191 404
rect 20553 456 20605 462
rect 20553 398 20605 404
rect 21411 456 21463 462
rect 21411 398 21463 404
rect 21865 456 21917 462
rect 23285 458 23337 464
rect 23947 516 23999 522
rect 23947 458 23999 464
rect 24609 516 24661 522
rect 24609 458 24661 464
rect 25271 516 25323 522
rect 25772 476 25778 528
rect 25830 476 26190 528
rect 25772 470 26190 476
rect 25271 458 25323 464
rect 21865 398 21917 404
rect 23197 396 23249 402
rect 23197 338 23249 344
rect 23859 396 23911 402
rect 23859 338 23911 344
rect 24521 396 24573 402
rect 24521 338 24573 344
rect 25183 396 25235 402
rect 25183 338 25235 344
rect 260 252 22716 298
rect 23238 226 23296 298
rect 23900 226 23958 298
rect 24562 226 24620 298
rect 25224 226 25282 298
rect 118 96 1194 196
rect 1390 96 2466 196
rect 2662 96 3738 196
rect 3934 96 5010 196
rect 5206 96 6282 196
rect 6478 96 7554 196
rect 7750 96 8826 196
rect 9022 96 10098 196
rect 10294 96 11370 196
rect 11566 96 12642 196
rect 12838 96 13914 196
rect 14110 96 15186 196
rect 15382 96 16458 196
rect 16654 96 17730 196
rect 17926 96 19002 196
rect 19198 96 20274 196
rect 20470 96 21546 196
rect 21782 96 22858 196
rect 23114 96 23420 196
rect 23776 96 24082 196
rect 24438 96 24744 196
rect 25100 96 25406 196
rect 26022 96 26308 196
rect 0 74 28796 96
rect 0 22 201 74
rect 253 22 1059 74
rect 1111 22 1473 74
rect 1525 22 2745 74
rect 2797 22 4017 74
rect 4069 22 5289 74
rect 5341 22 6561 74
rect 6613 22 7833 74
rect 7885 22 9105 74
rect 9157 22 10377 74
rect 10429 22 11649 74
rect 11701 22 12921 74
rect 12973 22 14193 74
rect 14245 22 15465 74
rect 15517 22 16737 74
rect 16789 22 18009 74
rect 18061 22 19281 74
rect 19333 22 20553 74
rect 20605 22 21411 74
rect 21463 22 21865 74
rect 21917 22 28796 74
rect 0 0 28796 22
<< via1 >>
rect 26139 5446 26191 5498
rect 26747 5446 26799 5498
rect 27605 5446 27657 5498
rect 28463 5446 28515 5498
rect 22723 1414 22775 1466
rect 26139 1446 26191 1498
rect 26747 1113 26799 1165
rect 27605 1113 27657 1165
rect 28463 1113 28515 1165
rect 27176 649 27228 701
rect 28034 649 28086 701
rect 23285 464 23337 516
rect 201 404 253 456
rect 1059 404 1111 456
rect 1473 404 1525 456
rect 2331 404 2383 456
rect 2745 404 2797 456
rect 3603 404 3655 456
rect 4017 404 4069 456
rect 4875 404 4927 456
rect 5289 404 5341 456
rect 6147 404 6199 456
rect 6561 404 6613 456
rect 7419 404 7471 456
rect 7833 404 7885 456
rect 8691 404 8743 456
rect 9105 404 9157 456
rect 9963 404 10015 456
rect 10377 404 10429 456
rect 11235 404 11287 456
rect 11649 404 11701 456
rect 12507 404 12559 456
rect 12921 404 12973 456
rect 13779 404 13831 456
rect 14193 404 14245 456
rect 15051 404 15103 456
rect 15465 404 15517 456
rect 16323 404 16375 456
rect 16737 404 16789 456
rect 17595 404 17647 456
rect 18009 404 18061 456
rect 18867 404 18919 456
rect 19281 404 19333 456
rect 20139 404 20191 456
rect 20553 404 20605 456
rect 21411 404 21463 456
rect 23947 464 23999 516
rect 24609 464 24661 516
rect 25271 464 25323 516
rect 25778 476 25830 528
rect 21865 404 21917 456
rect 23197 344 23249 396
rect 23859 344 23911 396
rect 24521 344 24573 396
rect 25183 344 25235 396
rect 201 22 253 74
rect 1059 22 1111 74
rect 1473 22 1525 74
rect 2745 22 2797 74
rect 4017 22 4069 74
rect 5289 22 5341 74
rect 6561 22 6613 74
rect 7833 22 7885 74
rect 9105 22 9157 74
rect 10377 22 10429 74
rect 11649 22 11701 74
rect 12921 22 12973 74
rect 14193 22 14245 74
rect 15465 22 15517 74
rect 16737 22 16789 74
rect 18009 22 18061 74
rect 19281 22 19333 74
rect 20553 22 20605 74
rect 21411 22 21463 74
rect 21865 22 21917 74
<< metal2 >>
rect 26133 5498 26197 5520
rect 26133 5446 26139 5498
rect 26191 5446 26197 5498
rect 22717 1588 22781 1600
rect 22717 1532 22721 1588
rect 22777 1532 22781 1588
rect 22717 1466 22781 1532
rect 2325 1408 2389 1420
rect 2325 1352 2329 1408
rect 2385 1352 2389 1408
rect 195 456 259 462
rect 195 404 201 456
rect 253 404 259 456
rect 195 74 259 404
rect 195 22 201 74
rect 253 22 259 74
rect 195 16 259 22
rect 1053 456 1117 462
rect 1053 404 1059 456
rect 1111 404 1117 456
rect 1053 74 1117 404
rect 1053 22 1059 74
rect 1111 22 1117 74
rect 1053 16 1117 22
rect 1467 456 1531 462
rect 1467 404 1473 456
rect 1525 404 1531 456
rect 1467 74 1531 404
rect 2325 456 2389 1352
rect 4869 1408 4933 1420
rect 4869 1352 4873 1408
rect 4929 1352 4933 1408
rect 3597 1228 3661 1240
rect 3597 1172 3601 1228
rect 3657 1172 3661 1228
rect 2325 404 2331 456
rect 2383 404 2389 456
rect 2325 398 2389 404
rect 2739 456 2803 462
rect 2739 404 2745 456
rect 2797 404 2803 456
rect 1467 22 1473 74
rect 1525 22 1531 74
rect 1467 16 1531 22
rect 2739 74 2803 404
rect 3597 456 3661 1172
rect 3597 404 3603 456
rect 3655 404 3661 456
rect 3597 398 3661 404
rect 4011 456 4075 462
rect 4011 404 4017 456
rect 4069 404 4075 456
rect 2739 22 2745 74
rect 2797 22 2803 74
rect 2739 16 2803 22
rect 4011 74 4075 404
rect 4869 456 4933 1352
rect 7413 1408 7477 1420
rect 7413 1352 7417 1408
rect 7473 1352 7477 1408
rect 6141 1048 6205 1060
rect 6141 992 6145 1048
rect 6201 992 6205 1048
rect 4869 404 4875 456
rect 4927 404 4933 456
rect 4869 398 4933 404
rect 5283 456 5347 462
rect 5283 404 5289 456
rect 5341 404 5347 456
rect 4011 22 4017 74
rect 4069 22 4075 74
rect 4011 16 4075 22
rect 5283 74 5347 404
rect 6141 456 6205 992
rect 6141 404 6147 456
rect 6199 404 6205 456
rect 6141 398 6205 404
rect 6555 456 6619 462
rect 6555 404 6561 456
rect 6613 404 6619 456
rect 5283 22 5289 74
rect 5341 22 5347 74
rect 5283 16 5347 22
rect 6555 74 6619 404
rect 7413 456 7477 1352
rect 9957 1408 10021 1420
rect 9957 1352 9961 1408
rect 10017 1352 10021 1408
rect 8685 1228 8749 1240
rect 8685 1172 8689 1228
rect 8745 1172 8749 1228
rect 7413 404 7419 456
rect 7471 404 7477 456
rect 7413 398 7477 404
rect 7827 456 7891 462
rect 7827 404 7833 456
rect 7885 404 7891 456
rect 6555 22 6561 74
rect 6613 22 6619 74
rect 6555 16 6619 22
rect 7827 74 7891 404
rect 8685 456 8749 1172
rect 8685 404 8691 456
rect 8743 404 8749 456
rect 8685 398 8749 404
rect 9099 456 9163 462
rect 9099 404 9105 456
rect 9157 404 9163 456
rect 7827 22 7833 74
rect 7885 22 7891 74
rect 7827 16 7891 22
rect 9099 74 9163 404
rect 9957 456 10021 1352
rect 12501 1408 12565 1420
rect 12501 1352 12505 1408
rect 12561 1352 12565 1408
rect 11229 868 11293 880
rect 11229 812 11233 868
rect 11289 812 11293 868
rect 9957 404 9963 456
rect 10015 404 10021 456
rect 9957 398 10021 404
rect 10371 456 10435 462
rect 10371 404 10377 456
rect 10429 404 10435 456
rect 9099 22 9105 74
rect 9157 22 9163 74
rect 9099 16 9163 22
rect 10371 74 10435 404
rect 11229 456 11293 812
rect 11229 404 11235 456
rect 11287 404 11293 456
rect 11229 398 11293 404
rect 11643 456 11707 462
rect 11643 404 11649 456
rect 11701 404 11707 456
rect 10371 22 10377 74
rect 10429 22 10435 74
rect 10371 16 10435 22
rect 11643 74 11707 404
rect 12501 456 12565 1352
rect 15045 1408 15109 1420
rect 15045 1352 15049 1408
rect 15105 1352 15109 1408
rect 13773 1228 13837 1240
rect 13773 1172 13777 1228
rect 13833 1172 13837 1228
rect 12501 404 12507 456
rect 12559 404 12565 456
rect 12501 398 12565 404
rect 12915 456 12979 462
rect 12915 404 12921 456
rect 12973 404 12979 456
rect 11643 22 11649 74
rect 11701 22 11707 74
rect 11643 16 11707 22
rect 12915 74 12979 404
rect 13773 456 13837 1172
rect 13773 404 13779 456
rect 13831 404 13837 456
rect 13773 398 13837 404
rect 14187 456 14251 462
rect 14187 404 14193 456
rect 14245 404 14251 456
rect 12915 22 12921 74
rect 12973 22 12979 74
rect 12915 16 12979 22
rect 14187 74 14251 404
rect 15045 456 15109 1352
rect 17589 1408 17653 1420
rect 17589 1352 17593 1408
rect 17649 1352 17653 1408
rect 16317 1048 16381 1060
rect 16317 992 16321 1048
rect 16377 992 16381 1048
rect 15045 404 15051 456
rect 15103 404 15109 456
rect 15045 398 15109 404
rect 15459 456 15523 462
rect 15459 404 15465 456
rect 15517 404 15523 456
rect 14187 22 14193 74
rect 14245 22 14251 74
rect 14187 16 14251 22
rect 15459 74 15523 404
rect 16317 456 16381 992
rect 16317 404 16323 456
rect 16375 404 16381 456
rect 16317 398 16381 404
rect 16731 456 16795 462
rect 16731 404 16737 456
rect 16789 404 16795 456
rect 15459 22 15465 74
rect 15517 22 15523 74
rect 15459 16 15523 22
rect 16731 74 16795 404
rect 17589 456 17653 1352
rect 20133 1408 20197 1420
rect 22717 1414 22723 1466
rect 22775 1414 22781 1466
rect 22717 1408 22781 1414
rect 23439 1588 23503 1600
rect 23439 1532 23443 1588
rect 23499 1532 23503 1588
rect 20133 1352 20137 1408
rect 20193 1352 20197 1408
rect 18861 1228 18925 1240
rect 18861 1172 18865 1228
rect 18921 1172 18925 1228
rect 17589 404 17595 456
rect 17647 404 17653 456
rect 17589 398 17653 404
rect 18003 456 18067 462
rect 18003 404 18009 456
rect 18061 404 18067 456
rect 16731 22 16737 74
rect 16789 22 16795 74
rect 16731 16 16795 22
rect 18003 74 18067 404
rect 18861 456 18925 1172
rect 18861 404 18867 456
rect 18919 404 18925 456
rect 18861 398 18925 404
rect 19275 456 19339 462
rect 19275 404 19281 456
rect 19333 404 19339 456
rect 18003 22 18009 74
rect 18061 22 18067 74
rect 18003 16 18067 22
rect 19275 74 19339 404
rect 20133 456 20197 1352
rect 23031 868 23095 880
rect 23031 812 23035 868
rect 23091 812 23095 868
rect 20133 404 20139 456
rect 20191 404 20197 456
rect 20133 398 20197 404
rect 20547 456 20611 462
rect 20547 404 20553 456
rect 20605 404 20611 456
rect 19275 22 19281 74
rect 19333 22 19339 74
rect 19275 16 19339 22
rect 20547 74 20611 404
rect 20547 22 20553 74
rect 20605 22 20611 74
rect 20547 16 20611 22
rect 21405 456 21469 462
rect 21405 404 21411 456
rect 21463 404 21469 456
rect 21405 74 21469 404
rect 21405 22 21411 74
rect 21463 22 21469 74
rect 21405 16 21469 22
rect 21859 456 21923 462
rect 21859 404 21865 456
rect 21917 404 21923 456
rect 21859 74 21923 404
rect 23031 402 23095 812
rect 23439 522 23503 1532
rect 24101 1588 24165 1600
rect 24101 1532 24105 1588
rect 24161 1532 24165 1588
rect 23279 516 23503 522
rect 23279 464 23285 516
rect 23337 464 23503 516
rect 23279 458 23503 464
rect 23693 1048 23757 1060
rect 23693 992 23697 1048
rect 23753 992 23757 1048
rect 23693 402 23757 992
rect 24101 522 24165 1532
rect 24763 1588 24827 1600
rect 24763 1532 24767 1588
rect 24823 1532 24827 1588
rect 23941 516 24165 522
rect 23941 464 23947 516
rect 23999 464 24165 516
rect 23941 458 24165 464
rect 24355 1228 24419 1240
rect 24355 1172 24359 1228
rect 24415 1172 24419 1228
rect 24355 402 24419 1172
rect 24763 522 24827 1532
rect 25425 1588 25489 1600
rect 25425 1532 25429 1588
rect 25485 1532 25489 1588
rect 24603 516 24827 522
rect 24603 464 24609 516
rect 24661 464 24827 516
rect 24603 458 24827 464
rect 25017 1408 25081 1420
rect 25017 1352 25021 1408
rect 25077 1352 25081 1408
rect 25017 402 25081 1352
rect 25425 522 25489 1532
rect 25265 516 25489 522
rect 25265 464 25271 516
rect 25323 464 25489 516
rect 25772 1588 25836 1600
rect 25772 1532 25776 1588
rect 25832 1532 25836 1588
rect 25772 528 25836 1532
rect 26133 1498 26197 5446
rect 26133 1446 26139 1498
rect 26191 1446 26197 1498
rect 26133 1440 26197 1446
rect 26741 5498 26805 5504
rect 26741 5446 26747 5498
rect 26799 5446 26805 5498
rect 26741 1165 26805 5446
rect 27599 5498 27663 5504
rect 27599 5446 27605 5498
rect 27657 5446 27663 5498
rect 26741 1113 26747 1165
rect 26799 1113 26805 1165
rect 26741 1107 26805 1113
rect 27170 1588 27234 1600
rect 27170 1532 27174 1588
rect 27230 1532 27234 1588
rect 27170 707 27234 1532
rect 27599 1165 27663 5446
rect 27599 1113 27605 1165
rect 27657 1113 27663 1165
rect 27599 1107 27663 1113
rect 28457 5498 28521 5504
rect 28457 5446 28463 5498
rect 28515 5446 28521 5498
rect 28457 1165 28521 5446
rect 28457 1113 28463 1165
rect 28515 1113 28521 1165
rect 28457 1107 28521 1113
rect 27170 701 28092 707
rect 27170 649 27176 701
rect 27228 649 28034 701
rect 28086 649 28092 701
rect 27170 643 28092 649
rect 25772 476 25778 528
rect 25830 476 25836 528
rect 25772 470 25836 476
rect 25265 458 25489 464
rect 23031 396 23255 402
rect 23031 344 23197 396
rect 23249 344 23255 396
rect 23031 338 23255 344
rect 23693 396 23917 402
rect 23693 344 23859 396
rect 23911 344 23917 396
rect 23693 338 23917 344
rect 24355 396 24579 402
rect 24355 344 24521 396
rect 24573 344 24579 396
rect 24355 338 24579 344
rect 25017 396 25241 402
rect 25017 344 25183 396
rect 25235 344 25241 396
rect 25017 338 25241 344
rect 21859 22 21865 74
rect 21917 22 21923 74
rect 21859 16 21923 22
<< via2 >>
rect 22721 1532 22777 1588
rect 2329 1352 2385 1408
rect 4873 1352 4929 1408
rect 3601 1172 3657 1228
rect 7417 1352 7473 1408
rect 6145 992 6201 1048
rect 9961 1352 10017 1408
rect 8689 1172 8745 1228
rect 12505 1352 12561 1408
rect 11233 812 11289 868
rect 15049 1352 15105 1408
rect 13777 1172 13833 1228
rect 17593 1352 17649 1408
rect 16321 992 16377 1048
rect 23443 1532 23499 1588
rect 20137 1352 20193 1408
rect 18865 1172 18921 1228
rect 23035 812 23091 868
rect 24105 1532 24161 1588
rect 23697 992 23753 1048
rect 24767 1532 24823 1588
rect 24359 1172 24415 1228
rect 25429 1532 25485 1588
rect 25021 1352 25077 1408
rect 25776 1532 25832 1588
rect 27174 1532 27230 1588
<< metal3 >>
rect 22749 1600 28596 1610
rect 22709 1588 28596 1600
rect 22709 1532 22721 1588
rect 22777 1532 23443 1588
rect 23499 1532 24105 1588
rect 24161 1532 24767 1588
rect 24823 1532 25429 1588
rect 25485 1532 25776 1588
rect 25832 1532 27174 1588
rect 27230 1532 28596 1588
rect 22709 1520 28596 1532
rect 22749 1510 28596 1520
rect 60 1408 25464 1430
rect 60 1352 2329 1408
rect 2385 1352 4873 1408
rect 4929 1352 7417 1408
rect 7473 1352 9961 1408
rect 10017 1352 12505 1408
rect 12561 1352 15049 1408
rect 15105 1352 17593 1408
rect 17649 1352 20137 1408
rect 20193 1352 25021 1408
rect 25077 1352 25464 1408
rect 60 1330 25464 1352
rect 60 1228 25464 1250
rect 60 1172 3601 1228
rect 3657 1172 8689 1228
rect 8745 1172 13777 1228
rect 13833 1172 18865 1228
rect 18921 1172 24359 1228
rect 24415 1172 25464 1228
rect 60 1150 25464 1172
rect 60 1048 25464 1070
rect 60 992 6145 1048
rect 6201 992 16321 1048
rect 16377 992 23697 1048
rect 23753 992 25464 1048
rect 60 970 25464 992
rect 60 868 25464 890
rect 60 812 11233 868
rect 11289 812 23035 868
rect 23091 812 25464 868
rect 60 790 25464 812
use sky130_fd_pr__nfet_01v8_lvt_4WTZL7  MB
timestamp 1797922473
transform 1 0 22320 0 1 2730
box -596 -2610 596 2610
use sky130_fd_pr__pfet_01v8_KDFLJ6  MCAP
timestamp 1797922473
transform 1 0 27631 0 1 1139
box -1025 -619 1025 619
use sky130_fd_pr__nfet_01v8_QLRK3U  MS0
timestamp 1797922473
transform 1 0 23267 0 1 430
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_QLRK3U  MS1
timestamp 1797922473
transform 1 0 23929 0 1 430
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_QLRK3U  MS2
timestamp 1797922473
transform 1 0 24591 0 1 430
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_QLRK3U  MS3
timestamp 1797922473
transform 1 0 25253 0 1 430
box -211 -310 211 310
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU0
timestamp 1797922473
transform 1 0 656 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU1
timestamp 1797922473
transform 1 0 1928 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU2
timestamp 1797922473
transform 1 0 3200 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU3
timestamp 1797922473
transform 1 0 4472 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU4
timestamp 1797922473
transform 1 0 5744 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU5
timestamp 1797922473
transform 1 0 7016 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU6
timestamp 1797922473
transform 1 0 8288 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU7
timestamp 1797922473
transform 1 0 9560 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU8
timestamp 1797922473
transform 1 0 10832 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU9
timestamp 1797922473
transform 1 0 12104 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU10
timestamp 1797922473
transform 1 0 13376 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU11
timestamp 1797922473
transform 1 0 14648 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU12
timestamp 1797922473
transform 1 0 15920 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU13
timestamp 1797922473
transform 1 0 17192 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU14
timestamp 1797922473
transform 1 0 18464 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU15
timestamp 1797922473
transform 1 0 19736 0 1 440
box -596 -320 596 320
use sky130_fd_pr__nfet_01v8_lvt_HRZYVJ  MU16
timestamp 1797922473
transform 1 0 21008 0 1 440
box -596 -320 596 320
use sky130_fd_pr__res_xhigh_po_0p35_82NP65  R1
timestamp 1797922473
transform 1 0 26165 0 1 902
box -201 -782 201 782
<< labels >>
rlabel metal1 0 0 28796 96 0 vss
port 8 nsew power bidirectional
rlabel metal1 0 5424 28796 5520 0 vdd
port 7 nsew power bidirectional
rlabel metal1 23238 1860 23296 1960 0 p0
port 2 nsew signal bidirectional
rlabel metal1 23900 1860 23958 1960 0 p1
port 3 nsew signal bidirectional
rlabel metal1 24562 1860 24620 1960 0 p2
port 4 nsew signal bidirectional
rlabel metal1 25224 1860 25282 1960 0 p3
port 5 nsew signal bidirectional
rlabel metal1 260 252 22716 298 0 vmb
port 1 nsew signal bidirectional
rlabel metal3 22749 1510 28596 1610 0 vctrl
port 6 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 28796 5520
<< end >>
