magic
tech sky130A
magscale 1 2
timestamp 1797440321
<< checkpaint >>
rect -1260 9570 19936 12186
rect -1160 9168 19674 9570
rect -1160 4842 19656 9168
rect -1461 3470 19656 4842
rect -1535 2970 19656 3470
rect -3143 1362 19656 2970
rect -3143 -1254 19936 1362
rect -3143 -2970 3143 -1254
rect -1535 -3470 1535 -2970
rect -1461 -4842 1461 -3470
<< metal1 >>
rect 0 10904 18676 10926
rect 0 10852 9739 10904
rect 9791 10852 10611 10904
rect 10663 10852 18676 10904
rect 0 10830 18676 10852
rect 261 8182 341 8196
rect 261 8130 275 8182
rect 327 8130 341 8182
rect 261 8116 341 8130
rect 943 8182 1023 8196
rect 943 8130 957 8182
rect 1009 8130 1023 8182
rect 943 8116 1023 8130
rect 1505 5837 1557 5843
rect 1499 5788 1505 5834
rect 3835 5837 3887 5843
rect 1557 5788 3450 5834
rect 3829 5788 3835 5834
rect 1505 5779 1557 5785
rect 2463 5382 2515 5388
rect 2463 5324 2515 5330
rect 1605 4582 1657 4588
rect 1605 4524 1657 4530
rect 3321 4582 3373 4588
rect 3321 4524 3373 4530
rect 3404 4124 3450 5788
rect 3887 5788 5780 5834
rect 3835 5779 3887 5785
rect 4793 5382 4845 5388
rect 4793 5324 4845 5330
rect 3935 4582 3987 4588
rect 3935 4524 3987 4530
rect 5651 4582 5703 4588
rect 5651 4524 5703 4530
rect 5734 4124 5780 5788
rect 6165 5437 6217 5443
rect 6159 5388 6165 5434
rect 7037 5437 7089 5443
rect 6217 5388 6652 5434
rect 7031 5388 7037 5434
rect 6165 5379 6217 5385
rect 6265 4982 6317 4988
rect 6265 4924 6317 4930
rect 6523 4982 6575 4988
rect 6523 4924 6575 4930
rect 6606 4524 6652 5388
rect 7089 5388 7524 5434
rect 7037 5379 7089 5385
rect 7137 4982 7189 4988
rect 7137 4924 7189 4930
rect 7395 4982 7447 4988
rect 7395 4924 7447 4930
rect 7478 4524 7524 5388
rect 9398 5299 9874 10830
rect 10270 5299 10746 10830
rect 16715 7037 16767 7043
rect 16709 6988 16715 7034
rect 16767 6988 17160 7034
rect 16715 6979 16767 6985
rect 11125 6537 11177 6543
rect 11119 6488 11125 6534
rect 11177 6488 14786 6534
rect 11125 6479 11177 6485
rect 12083 5732 12135 5738
rect 12083 5674 12135 5680
rect 13799 5732 13851 5738
rect 13799 5674 13851 5680
rect 7909 5237 7961 5243
rect 7903 5188 7909 5234
rect 7961 5188 8996 5234
rect 9540 5197 9868 5243
rect 10412 5197 10740 5243
rect 7909 5179 7961 5185
rect 8009 4982 8061 4988
rect 8009 4924 8061 4930
rect 8867 4982 8919 4988
rect 8867 4924 8919 4930
rect 8950 4724 8996 5188
rect 9481 4982 9533 4988
rect 9481 4924 9533 4930
rect 9739 4982 9791 4988
rect 9739 4924 9791 4930
rect 8068 4678 8996 4724
rect 9381 4718 9433 4724
rect 9375 4669 9381 4715
rect 9822 4715 9868 5197
rect 10353 4982 10405 4988
rect 10353 4924 10405 4930
rect 10611 4982 10663 4988
rect 10611 4924 10663 4930
rect 10253 4718 10305 4724
rect 9433 4669 9868 4715
rect 10247 4669 10253 4715
rect 9381 4660 9433 4666
rect 10694 4715 10740 5197
rect 10305 4669 10740 4715
rect 10253 4660 10305 4666
rect 6324 4478 6652 4524
rect 7196 4478 7524 4524
rect 1664 4078 3450 4124
rect 3994 4078 5780 4124
rect 261 1783 341 1796
rect 261 1730 275 1783
rect 327 1730 341 1783
rect 261 1717 341 1730
rect 943 1783 1023 1796
rect 943 1730 957 1783
rect 1009 1730 1023 1783
rect 943 1717 1023 1730
rect 158 102 444 1450
rect 840 102 1126 1450
rect 1522 102 3456 4022
rect 3852 102 5786 4022
rect 6182 102 6658 4422
rect 7054 102 7530 4422
rect 7926 102 9002 4622
rect 11225 4232 11277 4238
rect 11225 4174 11277 4180
rect 12941 4232 12993 4238
rect 12941 4174 12993 4180
rect 14657 4232 14709 4238
rect 14657 4174 14709 4180
rect 14740 3424 14786 6488
rect 16923 5982 16975 5988
rect 16923 5924 16975 5930
rect 15171 5437 15223 5443
rect 15165 5388 15171 5434
rect 15943 5437 15995 5443
rect 15223 5388 15558 5434
rect 15937 5388 15943 5434
rect 15171 5379 15223 5385
rect 15429 5032 15481 5038
rect 15429 4974 15481 4980
rect 15271 4932 15323 4938
rect 15271 4874 15323 4880
rect 15512 4524 15558 5388
rect 15995 5388 16330 5434
rect 15943 5379 15995 5385
rect 16201 5032 16253 5038
rect 16201 4974 16253 4980
rect 16043 4932 16095 4938
rect 16043 4874 16095 4880
rect 16284 4524 16330 5388
rect 15330 4478 15558 4524
rect 16102 4478 16330 4524
rect 11284 3378 14786 3424
rect 11142 102 14792 3322
rect 15188 102 15564 4422
rect 15960 102 16336 4422
rect 16815 3982 16867 3988
rect 16815 3924 16867 3930
rect 17031 3982 17083 3988
rect 17031 3924 17083 3930
rect 17114 2924 17160 6988
rect 16866 2878 17160 2924
rect 16732 102 17166 2822
rect 0 80 18676 102
rect 0 28 1610 80
rect 1662 28 3940 80
rect 3992 28 8009 80
rect 8061 28 11230 80
rect 11282 28 16820 80
rect 16872 28 18338 80
rect 18390 28 18676 80
rect 0 6 18676 28
<< via1 >>
rect 9739 10852 9791 10904
rect 10611 10852 10663 10904
rect 275 8130 327 8182
rect 957 8130 1009 8182
rect 1505 5785 1557 5837
rect 2463 5330 2515 5382
rect 1605 4530 1657 4582
rect 3321 4530 3373 4582
rect 3835 5785 3887 5837
rect 4793 5330 4845 5382
rect 3935 4530 3987 4582
rect 5651 4530 5703 4582
rect 6165 5385 6217 5437
rect 6265 4930 6317 4982
rect 6523 4930 6575 4982
rect 7037 5385 7089 5437
rect 7137 4930 7189 4982
rect 7395 4930 7447 4982
rect 16715 6985 16767 7037
rect 11125 6485 11177 6537
rect 12083 5680 12135 5732
rect 13799 5680 13851 5732
rect 7909 5185 7961 5237
rect 8009 4930 8061 4982
rect 8867 4930 8919 4982
rect 9481 4930 9533 4982
rect 9739 4930 9791 4982
rect 9381 4666 9433 4718
rect 10353 4930 10405 4982
rect 10611 4930 10663 4982
rect 10253 4666 10305 4718
rect 275 1730 327 1783
rect 957 1730 1009 1783
rect 11225 4180 11277 4232
rect 12941 4180 12993 4232
rect 14657 4180 14709 4232
rect 16923 5930 16975 5982
rect 15171 5385 15223 5437
rect 15429 4980 15481 5032
rect 15271 4880 15323 4932
rect 15943 5385 15995 5437
rect 16201 4980 16253 5032
rect 16043 4880 16095 4932
rect 16815 3930 16867 3982
rect 17031 3930 17083 3982
rect 1610 28 1662 80
rect 3940 28 3992 80
rect 8009 28 8061 80
rect 11230 28 11282 80
rect 16820 28 16872 80
rect 18338 28 18390 80
<< metal2 >>
rect 9733 10904 9797 10910
rect 9733 10852 9739 10904
rect 9791 10852 9797 10904
rect 7903 10686 7967 10698
rect 7903 10630 7907 10686
rect 7963 10630 7967 10686
rect 2457 10506 2521 10518
rect 2457 10450 2461 10506
rect 2517 10450 2521 10506
rect 269 9966 333 9978
rect 269 9910 273 9966
rect 329 9910 333 9966
rect 269 8182 333 9910
rect 269 8130 275 8182
rect 327 8130 333 8182
rect 269 8124 333 8130
rect 951 9786 1015 9798
rect 951 9730 955 9786
rect 1011 9730 1015 9786
rect 951 8182 1015 9730
rect 951 8130 957 8182
rect 1009 8130 1015 8182
rect 951 8124 1015 8130
rect 1499 9426 1563 9438
rect 1499 9370 1503 9426
rect 1559 9370 1563 9426
rect 1499 5837 1563 9370
rect 1499 5785 1505 5837
rect 1557 5785 1563 5837
rect 1499 5779 1563 5785
rect 2457 5388 2521 10450
rect 4787 10506 4851 10518
rect 4787 10450 4791 10506
rect 4847 10450 4851 10506
rect 3829 9246 3893 9258
rect 3829 9190 3833 9246
rect 3889 9190 3893 9246
rect 3829 5837 3893 9190
rect 3829 5785 3835 5837
rect 3887 5785 3893 5837
rect 3829 5779 3893 5785
rect 4787 5388 4851 10450
rect 7389 9606 7453 9618
rect 7389 9550 7393 9606
rect 7449 9550 7453 9606
rect 6159 9426 6223 9438
rect 6159 9370 6163 9426
rect 6219 9370 6223 9426
rect 6159 5437 6223 9370
rect 7031 9246 7095 9258
rect 7031 9190 7035 9246
rect 7091 9190 7095 9246
rect 1604 5382 3374 5388
rect 1604 5330 2463 5382
rect 2515 5330 3374 5382
rect 1604 5324 3374 5330
rect 3934 5382 5704 5388
rect 3934 5330 4793 5382
rect 4845 5330 5704 5382
rect 6159 5385 6165 5437
rect 6217 5385 6223 5437
rect 6159 5379 6223 5385
rect 6517 9066 6581 9078
rect 6517 9010 6521 9066
rect 6577 9010 6581 9066
rect 3934 5324 5704 5330
rect 6259 4982 6323 4988
rect 6259 4930 6265 4982
rect 6317 4930 6323 4982
rect 1604 4582 3374 4588
rect 1604 4530 1605 4582
rect 1657 4530 3321 4582
rect 3373 4530 3374 4582
rect 1604 4524 3374 4530
rect 3934 4582 5704 4588
rect 3934 4530 3935 4582
rect 3987 4530 5651 4582
rect 5703 4530 5704 4582
rect 3934 4524 5704 4530
rect 269 1783 333 1789
rect 269 1730 275 1783
rect 327 1730 333 1783
rect 269 842 333 1730
rect 951 1783 1015 1789
rect 951 1730 957 1783
rect 1009 1730 1015 1783
rect 951 1022 1015 1730
rect 951 966 955 1022
rect 1011 966 1015 1022
rect 951 954 1015 966
rect 269 786 273 842
rect 329 786 333 842
rect 269 774 333 786
rect 1604 80 1668 4524
rect 1604 28 1610 80
rect 1662 28 1668 80
rect 1604 22 1668 28
rect 3934 80 3998 4524
rect 6259 482 6323 4930
rect 6517 4982 6581 9010
rect 7031 5437 7095 9190
rect 7031 5385 7037 5437
rect 7089 5385 7095 5437
rect 7031 5379 7095 5385
rect 6517 4930 6523 4982
rect 6575 4930 6581 4982
rect 6517 4924 6581 4930
rect 7131 4982 7195 4988
rect 7131 4930 7137 4982
rect 7189 4930 7195 4982
rect 6259 426 6263 482
rect 6319 426 6323 482
rect 6259 414 6323 426
rect 7131 482 7195 4930
rect 7389 4982 7453 9550
rect 7903 5237 7967 10630
rect 7903 5185 7909 5237
rect 7961 5185 7967 5237
rect 7903 5179 7967 5185
rect 8861 10146 8925 10158
rect 8861 10090 8865 10146
rect 8921 10090 8925 10146
rect 7389 4930 7395 4982
rect 7447 4930 7453 4982
rect 7389 4924 7453 4930
rect 8003 4982 8067 4988
rect 8003 4930 8009 4982
rect 8061 4930 8067 4982
rect 7131 426 7135 482
rect 7191 426 7195 482
rect 7131 414 7195 426
rect 3934 28 3940 80
rect 3992 28 3998 80
rect 3934 22 3998 28
rect 8003 80 8067 4930
rect 8861 4982 8925 10090
rect 8861 4930 8867 4982
rect 8919 4930 8925 4982
rect 8861 4924 8925 4930
rect 9375 9066 9439 9078
rect 9375 9010 9379 9066
rect 9435 9010 9439 9066
rect 9375 4718 9439 9010
rect 9375 4666 9381 4718
rect 9433 4666 9439 4718
rect 9375 4660 9439 4666
rect 9475 4982 9539 4988
rect 9475 4930 9481 4982
rect 9533 4930 9539 4982
rect 9475 1202 9539 4930
rect 9733 4982 9797 10852
rect 10605 10904 10669 10910
rect 10605 10852 10611 10904
rect 10663 10852 10669 10904
rect 9733 4930 9739 4982
rect 9791 4930 9797 4982
rect 9733 4924 9797 4930
rect 10247 9066 10311 9078
rect 10247 9010 10251 9066
rect 10307 9010 10311 9066
rect 10247 4718 10311 9010
rect 10247 4666 10253 4718
rect 10305 4666 10311 4718
rect 10247 4660 10311 4666
rect 10347 4982 10411 4988
rect 10347 4930 10353 4982
rect 10405 4930 10411 4982
rect 9475 1146 9479 1202
rect 9535 1146 9539 1202
rect 9475 1134 9539 1146
rect 10347 662 10411 4930
rect 10605 4982 10669 10852
rect 16709 10686 16773 10698
rect 16709 10630 16713 10686
rect 16769 10630 16773 10686
rect 12935 10506 12999 10518
rect 12935 10450 12939 10506
rect 12995 10450 12999 10506
rect 11119 9606 11183 9618
rect 11119 9550 11123 9606
rect 11179 9550 11183 9606
rect 11119 6537 11183 9550
rect 11119 6485 11125 6537
rect 11177 6485 11183 6537
rect 11119 6479 11183 6485
rect 12935 5738 12999 10450
rect 15165 9606 15229 9618
rect 15165 9550 15169 9606
rect 15225 9550 15229 9606
rect 11224 5732 14710 5738
rect 11224 5680 12083 5732
rect 12135 5680 13799 5732
rect 13851 5680 14710 5732
rect 11224 5674 14710 5680
rect 15165 5437 15229 9550
rect 15937 9066 16001 9078
rect 15937 9010 15941 9066
rect 15997 9010 16001 9066
rect 15165 5385 15171 5437
rect 15223 5385 15229 5437
rect 15165 5379 15229 5385
rect 15423 8886 15487 8898
rect 15423 8830 15427 8886
rect 15483 8830 15487 8886
rect 10605 4930 10611 4982
rect 10663 4930 10669 4982
rect 15423 5032 15487 8830
rect 15937 5437 16001 9010
rect 15937 5385 15943 5437
rect 15995 5385 16001 5437
rect 15937 5379 16001 5385
rect 16195 8706 16259 8718
rect 16195 8650 16199 8706
rect 16255 8650 16259 8706
rect 15423 4980 15429 5032
rect 15481 4980 15487 5032
rect 15423 4974 15487 4980
rect 16195 5032 16259 8650
rect 16709 7037 16773 10630
rect 18332 10506 18396 10518
rect 18332 10450 18336 10506
rect 18392 10450 18396 10506
rect 16709 6985 16715 7037
rect 16767 6985 16773 7037
rect 16709 6979 16773 6985
rect 16917 10326 16981 10338
rect 16917 10270 16921 10326
rect 16977 10270 16981 10326
rect 16917 5988 16981 10270
rect 18192 10326 18256 10338
rect 18192 10270 18196 10326
rect 18252 10270 18256 10326
rect 18052 10146 18116 10158
rect 18052 10090 18056 10146
rect 18112 10090 18116 10146
rect 17912 9606 17976 9618
rect 17912 9550 17916 9606
rect 17972 9550 17976 9606
rect 17772 9426 17836 9438
rect 17772 9370 17776 9426
rect 17832 9370 17836 9426
rect 17632 9246 17696 9258
rect 17632 9190 17636 9246
rect 17692 9190 17696 9246
rect 17492 9066 17556 9078
rect 17492 9010 17496 9066
rect 17552 9010 17556 9066
rect 16814 5982 17084 5988
rect 16814 5930 16923 5982
rect 16975 5930 17084 5982
rect 16814 5924 17084 5930
rect 16195 4980 16201 5032
rect 16253 4980 16259 5032
rect 16195 4974 16259 4980
rect 10605 4924 10669 4930
rect 15265 4932 15329 4938
rect 15265 4880 15271 4932
rect 15323 4880 15329 4932
rect 10347 606 10351 662
rect 10407 606 10411 662
rect 10347 594 10411 606
rect 11224 4232 14710 4238
rect 11224 4180 11225 4232
rect 11277 4180 12941 4232
rect 12993 4180 14657 4232
rect 14709 4180 14710 4232
rect 11224 4174 14710 4180
rect 8003 28 8009 80
rect 8061 28 8067 80
rect 8003 22 8067 28
rect 11224 80 11288 4174
rect 15265 302 15329 4880
rect 15265 246 15269 302
rect 15325 246 15329 302
rect 15265 234 15329 246
rect 16037 4932 16101 4938
rect 16037 4880 16043 4932
rect 16095 4880 16101 4932
rect 16037 302 16101 4880
rect 16037 246 16041 302
rect 16097 246 16101 302
rect 16037 234 16101 246
rect 16814 3982 17084 3988
rect 16814 3930 16815 3982
rect 16867 3930 17031 3982
rect 17083 3930 17084 3982
rect 16814 3924 17084 3930
rect 11224 28 11230 80
rect 11282 28 11288 80
rect 11224 22 11288 28
rect 16814 80 16878 3924
rect 17492 1202 17556 9010
rect 17492 1146 17496 1202
rect 17552 1146 17556 1202
rect 17492 1134 17556 1146
rect 17632 1022 17696 9190
rect 17632 966 17636 1022
rect 17692 966 17696 1022
rect 17632 954 17696 966
rect 17772 842 17836 9370
rect 17772 786 17776 842
rect 17832 786 17836 842
rect 17772 774 17836 786
rect 17912 662 17976 9550
rect 17912 606 17916 662
rect 17972 606 17976 662
rect 17912 594 17976 606
rect 18052 482 18116 10090
rect 18052 426 18056 482
rect 18112 426 18116 482
rect 18052 414 18116 426
rect 18192 302 18256 10270
rect 18192 246 18196 302
rect 18252 246 18256 302
rect 18192 234 18256 246
rect 16814 28 16820 80
rect 16872 28 16878 80
rect 16814 22 16878 28
rect 18332 80 18396 10450
rect 18332 28 18338 80
rect 18390 28 18396 80
rect 18332 22 18396 28
<< via2 >>
rect 7907 10630 7963 10686
rect 2461 10450 2517 10506
rect 273 9910 329 9966
rect 955 9730 1011 9786
rect 1503 9370 1559 9426
rect 4791 10450 4847 10506
rect 3833 9190 3889 9246
rect 7393 9550 7449 9606
rect 6163 9370 6219 9426
rect 7035 9190 7091 9246
rect 6521 9010 6577 9066
rect 955 966 1011 1022
rect 273 786 329 842
rect 6263 426 6319 482
rect 8865 10090 8921 10146
rect 7135 426 7191 482
rect 9379 9010 9435 9066
rect 10251 9010 10307 9066
rect 9479 1146 9535 1202
rect 16713 10630 16769 10686
rect 12939 10450 12995 10506
rect 11123 9550 11179 9606
rect 15169 9550 15225 9606
rect 15941 9010 15997 9066
rect 15427 8830 15483 8886
rect 16199 8650 16255 8706
rect 18336 10450 18392 10506
rect 16921 10270 16977 10326
rect 18196 10270 18252 10326
rect 18056 10090 18112 10146
rect 17916 9550 17972 9606
rect 17776 9370 17832 9426
rect 17636 9190 17692 9246
rect 17496 9010 17552 9066
rect 10351 606 10407 662
rect 15269 246 15325 302
rect 16041 246 16097 302
rect 17496 1146 17552 1202
rect 17636 966 17692 1022
rect 17776 786 17832 842
rect 17916 606 17972 662
rect 18056 426 18112 482
rect 18196 246 18252 302
<< metal3 >>
rect 7885 10686 16791 10708
rect 7885 10630 7907 10686
rect 7963 10630 16713 10686
rect 16769 10630 16791 10686
rect 7885 10608 16791 10630
rect 2439 10506 18414 10528
rect 2439 10450 2461 10506
rect 2517 10450 4791 10506
rect 4847 10450 12939 10506
rect 12995 10450 18336 10506
rect 18392 10450 18414 10506
rect 2439 10428 18414 10450
rect 16899 10326 18274 10348
rect 16899 10270 16921 10326
rect 16977 10270 18196 10326
rect 18252 10270 18274 10326
rect 16899 10248 18274 10270
rect 8843 10146 18134 10168
rect 8843 10090 8865 10146
rect 8921 10090 18056 10146
rect 18112 10090 18134 10146
rect 8843 10068 18134 10090
rect 251 9966 351 9988
rect 251 9910 273 9966
rect 329 9910 351 9966
rect 251 9888 351 9910
rect 933 9786 1033 9808
rect 933 9730 955 9786
rect 1011 9730 1033 9786
rect 933 9708 1033 9730
rect 7371 9606 17994 9628
rect 7371 9550 7393 9606
rect 7449 9550 11123 9606
rect 11179 9550 15169 9606
rect 15225 9550 17916 9606
rect 17972 9550 17994 9606
rect 7371 9528 17994 9550
rect 1481 9426 17854 9448
rect 1481 9370 1503 9426
rect 1559 9370 6163 9426
rect 6219 9370 17776 9426
rect 17832 9370 17854 9426
rect 1481 9348 17854 9370
rect 3811 9246 17714 9268
rect 3811 9190 3833 9246
rect 3889 9190 7035 9246
rect 7091 9190 17636 9246
rect 17692 9190 17714 9246
rect 3811 9168 17714 9190
rect 6499 9066 17574 9088
rect 6499 9010 6521 9066
rect 6577 9010 9379 9066
rect 9435 9010 10251 9066
rect 10307 9010 15941 9066
rect 15997 9010 17496 9066
rect 17552 9010 17574 9066
rect 6499 8988 17574 9010
rect 15405 8886 15505 8908
rect 15405 8830 15427 8886
rect 15483 8830 15505 8886
rect 15405 8808 15505 8830
rect 16177 8706 16277 8728
rect 16177 8650 16199 8706
rect 16255 8650 16277 8706
rect 16177 8628 16277 8650
rect 9457 1202 17574 1224
rect 9457 1146 9479 1202
rect 9535 1146 17496 1202
rect 17552 1146 17574 1202
rect 9457 1124 17574 1146
rect 933 1022 17714 1044
rect 933 966 955 1022
rect 1011 966 17636 1022
rect 17692 966 17714 1022
rect 933 944 17714 966
rect 251 842 17854 864
rect 251 786 273 842
rect 329 786 17776 842
rect 17832 786 17854 842
rect 251 764 17854 786
rect 10329 662 17994 684
rect 10329 606 10351 662
rect 10407 606 17916 662
rect 17972 606 17994 662
rect 10329 584 17994 606
rect 6241 482 18134 504
rect 6241 426 6263 482
rect 6319 426 7135 482
rect 7191 426 18056 482
rect 18112 426 18134 482
rect 6241 404 18134 426
rect 15247 302 18274 324
rect 15247 246 15269 302
rect 15325 246 16041 302
rect 16097 246 18196 302
rect 18252 246 18274 302
rect 15247 224 18274 246
use sky130_fd_pr__nfet_01v8_NTK3DW  MA1
timestamp 1797440321
transform 1 0 6420 0 1 4956
box -296 -610 296 610
use sky130_fd_pr__nfet_01v8_NTK3DW  MA2
timestamp 1797440321
transform 1 0 7292 0 1 4956
box -296 -610 296 610
use sky130_fd_pr__nfet_01v8_lvt_NVRL8W  MAT
timestamp 1797440321
transform 1 0 8464 0 1 4956
box -596 -410 596 410
use sky130_fd_pr__nfet_01v8_lvt_E9M5QA  MCN
timestamp 1797440321
transform 1 0 4819 0 1 4956
box -1025 -1010 1025 1010
use sky130_fd_pr__nfet_01v8_lvt_NASCQF  MCO
timestamp 1797440321
transform 1 0 12967 0 1 4956
box -1883 -1710 1883 1710
use sky130_fd_pr__nfet_01v8_lvt_E9M5QA  MCP
timestamp 1797440321
transform 1 0 2489 0 1 4956
box -1025 -1010 1025 1010
use sky130_fd_pr__pfet_01v8_lvt_84VCCG  MP1
timestamp 1797440321
transform 1 0 9636 0 1 4956
box -296 -419 296 419
use sky130_fd_pr__pfet_01v8_lvt_84VCCG  MP2
timestamp 1797440321
transform 1 0 10508 0 1 4956
box -296 -419 296 419
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ1
timestamp 1797440321
transform 1 0 15376 0 1 4956
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_JA95TX  MQ2
timestamp 1797440321
transform 1 0 16148 0 1 4956
box -246 -610 246 610
use sky130_fd_pr__nfet_01v8_lvt_4RYCYW  MQT
timestamp 1797440321
transform 1 0 16949 0 1 4956
box -275 -2210 275 2210
use sky130_fd_pr__res_xhigh_po_0p35_QZSCT3  RN
timestamp 1797440321
transform 1 0 983 0 1 4956
box -201 -3582 201 3582
use sky130_fd_pr__res_xhigh_po_0p35_QZSCT3  RP
timestamp 1797440321
transform 1 0 301 0 1 4956
box -201 -3582 201 3582
<< labels >>
rlabel metal1 0 6 18676 102 0 vss
port 7 nsew power bidirectional
rlabel metal1 0 10830 18676 10926 0 vdd
port 6 nsew power bidirectional
rlabel metal3 251 9888 351 9988 0 sp
port 1 nsew signal bidirectional
rlabel metal3 933 9708 1033 9808 0 sn
port 2 nsew signal bidirectional
rlabel metal3 15405 8808 15505 8908 0 cp
port 3 nsew signal bidirectional
rlabel metal3 16177 8628 16277 8728 0 cn
port 4 nsew signal bidirectional
rlabel metal3 7885 10608 16791 10708 0 vtb
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 18676 10948
<< end >>
