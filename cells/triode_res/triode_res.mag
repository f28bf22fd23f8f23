magic
tech sky130A
magscale 1 2
timestamp 1797408729
<< checkpaint >>
rect -1260 300 3008 2916
rect -1159 -1139 2879 300
<< nwell >>
rect 101 121 1619 1559
<< metal1 >>
rect 0 1634 1748 1656
rect 0 1582 434 1634
rect 486 1582 1234 1634
rect 1286 1582 1748 1634
rect 0 1560 1748 1582
rect 159 1483 761 1560
rect 959 1483 1561 1560
rect 383 1381 1433 1427
rect 242 1106 294 1112
rect 242 1048 294 1054
rect 434 1106 486 1112
rect 434 1048 486 1054
rect 626 1106 678 1112
rect 626 1048 678 1054
rect 338 626 390 632
rect 338 568 390 574
rect 530 626 582 632
rect 530 568 582 574
rect 709 299 755 1381
rect 287 253 755 299
rect 965 299 1011 1381
rect 1042 1106 1094 1112
rect 1042 1048 1094 1054
rect 1234 1106 1286 1112
rect 1234 1048 1286 1054
rect 1426 1106 1478 1112
rect 1426 1048 1478 1054
rect 1138 626 1190 632
rect 1138 568 1190 574
rect 1330 626 1382 632
rect 1330 568 1382 574
rect 965 253 1337 299
<< via1 >>
rect 434 1582 486 1634
rect 1234 1582 1286 1634
rect 242 1054 294 1106
rect 434 1054 486 1106
rect 626 1054 678 1106
rect 338 574 390 626
rect 530 574 582 626
rect 1042 1054 1094 1106
rect 1234 1054 1286 1106
rect 1426 1054 1478 1106
rect 1138 574 1190 626
rect 1330 574 1382 626
<< metal2 >>
rect 428 1634 492 1640
rect 428 1582 434 1634
rect 486 1582 492 1634
rect 428 1112 492 1582
rect 1228 1634 1292 1640
rect 1228 1582 1234 1634
rect 1286 1582 1292 1634
rect 1228 1112 1292 1582
rect 241 1106 1479 1112
rect 241 1054 242 1106
rect 294 1054 434 1106
rect 486 1054 626 1106
rect 678 1054 1042 1106
rect 1094 1054 1234 1106
rect 1286 1054 1426 1106
rect 1478 1054 1479 1106
rect 241 1048 1479 1054
rect 241 626 679 632
rect 241 574 338 626
rect 390 574 530 626
rect 582 574 679 626
rect 241 568 679 574
rect 1041 626 1479 632
rect 1041 574 1138 626
rect 1190 574 1330 626
rect 1382 574 1479 626
rect 1041 568 1479 574
use sky130_fd_pr__pfet_01v8_NKABZL  M5
timestamp 1797408729
transform 1 0 460 0 1 840
box -359 -719 359 719
use sky130_fd_pr__pfet_01v8_NKABZL  M6
timestamp 1797408729
transform 1 0 1260 0 1 840
box -359 -719 359 719
<< labels >>
rlabel metal1 0 1560 1748 1656 0 vdd
port 4 nsew power bidirectional
rlabel metal2 241 568 679 632 0 g3
port 1 nsew signal bidirectional
rlabel metal2 1041 568 1479 632 0 g4
port 2 nsew signal bidirectional
rlabel metal1 709 253 755 1427 0 vctrl
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1748 1656
<< end >>
