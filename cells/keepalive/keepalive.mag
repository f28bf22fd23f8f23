magic
tech sky130A
magscale 1 2
timestamp 1797408728
<< checkpaint >>
rect -1200 2470 2544 3800
rect -1506 1356 2544 2470
rect -1506 -1260 2640 1356
rect -1506 -2470 1506 -1260
<< metal1 >>
rect 260 2362 1084 2408
rect 359 1756 411 1762
rect 359 1698 411 1704
rect 201 956 253 962
rect 201 898 253 904
rect 442 298 488 2362
rect 260 252 488 298
rect 856 298 902 2362
rect 1091 1756 1143 1762
rect 1091 1698 1143 1704
rect 933 956 985 962
rect 933 898 985 904
rect 856 252 1084 298
rect 118 96 494 196
rect 850 96 1226 196
rect 0 74 1380 96
rect 0 22 206 74
rect 258 22 354 74
rect 406 22 938 74
rect 990 22 1086 74
rect 1138 22 1380 74
rect 0 0 1380 22
<< via1 >>
rect 359 1704 411 1756
rect 201 904 253 956
rect 1091 1704 1143 1756
rect 933 904 985 956
rect 206 22 258 74
rect 354 22 406 74
rect 938 22 990 74
rect 1086 22 1138 74
<< metal2 >>
rect 200 1756 412 1762
rect 200 1704 359 1756
rect 411 1704 412 1756
rect 200 1698 412 1704
rect 932 1756 1144 1762
rect 932 1704 1091 1756
rect 1143 1704 1144 1756
rect 932 1698 1144 1704
rect 200 956 412 962
rect 200 904 201 956
rect 253 904 412 956
rect 200 898 412 904
rect 200 74 264 898
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 348 74 412 898
rect 348 22 354 74
rect 406 22 412 74
rect 348 16 412 22
rect 932 956 1144 962
rect 932 904 933 956
rect 985 904 1144 956
rect 932 898 1144 904
rect 932 74 996 898
rect 932 22 938 74
rect 990 22 996 74
rect 932 16 996 22
rect 1080 74 1144 898
rect 1080 22 1086 74
rect 1138 22 1144 74
rect 1080 16 1144 22
use sky130_fd_pr__nfet_01v8_lvt_WQKDYD  M8
timestamp 1797408728
transform 1 0 306 0 1 1330
box -246 -1210 246 1210
use sky130_fd_pr__nfet_01v8_lvt_WQKDYD  M9
timestamp 1797408728
transform 1 0 1038 0 1 1330
box -246 -1210 246 1210
<< labels >>
rlabel metal1 0 0 1380 96 0 vss
port 4 nsew power bidirectional
rlabel metal1 442 252 488 2408 0 vtb
port 1 nsew signal bidirectional
rlabel metal2 932 1698 1144 1762 0 outp
port 2 nsew signal bidirectional
rlabel metal2 200 1698 412 1762 0 outn
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1380 2668
<< end >>
