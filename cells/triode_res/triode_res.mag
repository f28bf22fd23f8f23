magic
tech sky130A
magscale 1 2
timestamp 1797473397
<< checkpaint >>
rect -1260 300 3008 2916
rect -1159 -1139 2879 300
<< nwell >>
rect 101 121 1619 1559
<< metal1 >>
rect 0 1560 1748 1656
rect 159 1483 761 1560
rect 959 1483 1561 1560
rect 383 1381 1433 1427
rect 242 1116 294 1122
rect 242 1058 294 1064
rect 434 1116 486 1122
rect 434 1058 486 1064
rect 626 1116 678 1122
rect 626 1058 678 1064
rect 338 616 390 622
rect 338 558 390 564
rect 530 616 582 622
rect 530 558 582 564
rect 709 299 755 1381
rect 287 253 755 299
rect 965 299 1011 1381
rect 1042 1116 1094 1122
rect 1042 1058 1094 1064
rect 1234 1116 1286 1122
rect 1234 1058 1286 1064
rect 1426 1116 1478 1122
rect 1426 1058 1478 1064
rect 1138 616 1190 622
rect 1138 558 1190 564
rect 1330 616 1382 622
rect 1330 558 1382 564
rect 965 253 1337 299
<< via1 >>
rect 242 1064 294 1116
rect 434 1064 486 1116
rect 626 1064 678 1116
rect 338 564 390 616
rect 530 564 582 616
rect 1042 1064 1094 1116
rect 1234 1064 1286 1116
rect 1426 1064 1478 1116
rect 1138 564 1190 616
rect 1330 564 1382 616
<< metal2 >>
rect 241 1116 679 1122
rect 241 1064 242 1116
rect 294 1064 434 1116
rect 486 1064 626 1116
rect 678 1064 679 1116
rect 241 1058 679 1064
rect 1041 1116 1479 1122
rect 1041 1064 1042 1116
rect 1094 1064 1234 1116
rect 1286 1064 1426 1116
rect 1478 1064 1479 1116
rect 1041 1058 1479 1064
rect 241 616 679 622
rect 241 564 338 616
rect 390 564 530 616
rect 582 564 679 616
rect 241 558 679 564
rect 1041 616 1479 622
rect 1041 564 1138 616
rect 1190 564 1330 616
rect 1382 564 1479 616
rect 1041 558 1479 564
use sky130_fd_pr__pfet_01v8_NKABZL  M5
timestamp 1797473397
transform 1 0 460 0 1 840
box -359 -719 359 719
use sky130_fd_pr__pfet_01v8_NKABZL  M6
timestamp 1797473397
transform 1 0 1260 0 1 840
box -359 -719 359 719
<< labels >>
rlabel metal1 0 1560 1748 1656 0 vdd
port 4 nsew power bidirectional
rlabel metal2 241 558 679 622 0 g3
port 1 nsew signal bidirectional
rlabel metal2 1041 558 1479 622 0 g4
port 2 nsew signal bidirectional
rlabel metal1 709 253 755 1427 0 vctrl
port 3 nsew signal bidirectional
rlabel metal2 1041 1058 1479 1122 0 sp
port 5 nsew signal bidirectional
rlabel metal2 241 1058 679 1122 0 sn
port 6 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1748 1656
<< end >>
