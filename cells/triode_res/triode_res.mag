magic
tech sky130A
magscale 1 2
timestamp 1797922497
<< checkpaint >>
rect -1260 668 3008 3284
rect -1159 -1189 2879 668
<< nwell >>
rect 101 71 1619 2009
<< metal1 >>
rect 0 1928 1748 2024
rect 383 1831 1433 1877
rect 242 1416 294 1422
rect 242 1358 294 1364
rect 434 1416 486 1422
rect 434 1358 486 1364
rect 626 1416 678 1422
rect 626 1358 678 1364
rect 338 716 390 722
rect 338 658 390 664
rect 530 716 582 722
rect 530 658 582 664
rect 709 249 755 1831
rect 287 203 755 249
rect 965 249 1011 1831
rect 1042 1416 1094 1422
rect 1042 1358 1094 1364
rect 1234 1416 1286 1422
rect 1234 1358 1286 1364
rect 1426 1416 1478 1422
rect 1426 1358 1478 1364
rect 1138 716 1190 722
rect 1138 658 1190 664
rect 1330 716 1382 722
rect 1330 658 1382 664
rect 965 203 1337 249
<< via1 >>
rect 242 1364 294 1416
rect 434 1364 486 1416
rect 626 1364 678 1416
rect 338 664 390 716
rect 530 664 582 716
rect 1042 1364 1094 1416
rect 1234 1364 1286 1416
rect 1426 1364 1478 1416
rect 1138 664 1190 716
rect 1330 664 1382 716
<< metal2 >>
rect 241 1416 679 1422
rect 241 1364 242 1416
rect 294 1364 434 1416
rect 486 1364 626 1416
rect 678 1364 679 1416
rect 241 1358 679 1364
rect 1041 1416 1479 1422
rect 1041 1364 1042 1416
rect 1094 1364 1234 1416
rect 1286 1364 1426 1416
rect 1478 1364 1479 1416
rect 1041 1358 1479 1364
rect 241 716 679 722
rect 241 664 338 716
rect 390 664 530 716
rect 582 664 679 716
rect 241 658 679 664
rect 1041 716 1479 722
rect 1041 664 1138 716
rect 1190 664 1330 716
rect 1382 664 1479 716
rect 1041 658 1479 664
use sky130_fd_pr__pfet_01v8_NBQLGG  M5
timestamp 1797922497
transform 1 0 460 0 1 1040
box -359 -969 359 969
use sky130_fd_pr__pfet_01v8_NBQLGG  M6
timestamp 1797922497
transform 1 0 1260 0 1 1040
box -359 -969 359 969
<< labels >>
rlabel metal1 0 1928 1748 2024 0 vdd
port 4 nsew power bidirectional
rlabel metal2 241 658 679 722 0 g3
port 1 nsew signal bidirectional
rlabel metal2 1041 658 1479 722 0 g4
port 2 nsew signal bidirectional
rlabel metal1 709 203 755 1877 0 vctrl
port 3 nsew signal bidirectional
rlabel metal2 1041 1358 1479 1422 0 sp
port 5 nsew signal bidirectional
rlabel metal2 241 1358 679 1422 0 sn
port 6 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1748 2024
<< end >>
