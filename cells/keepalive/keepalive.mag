magic
tech sky130A
magscale 1 2
timestamp 1797473395
<< checkpaint >>
rect -1200 1970 2544 2800
rect -1506 1356 2544 1970
rect -1506 -1260 2640 1356
rect -1506 -1970 1506 -1260
<< metal1 >>
rect 260 1362 1084 1408
rect 359 1256 411 1262
rect 359 1198 411 1204
rect 201 456 253 462
rect 201 398 253 404
rect 442 298 488 1362
rect 260 252 488 298
rect 856 298 902 1362
rect 1091 1256 1143 1262
rect 1091 1198 1143 1204
rect 933 456 985 462
rect 933 398 985 404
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
rect 359 1204 411 1256
rect 201 404 253 456
rect 1091 1204 1143 1256
rect 933 404 985 456
rect 206 22 258 74
rect 354 22 406 74
rect 938 22 990 74
rect 1086 22 1138 74
<< metal2 >>
rect 200 1256 412 1262
rect 200 1204 359 1256
rect 411 1204 412 1256
rect 200 1198 412 1204
rect 932 1256 1144 1262
rect 932 1204 1091 1256
rect 1143 1204 1144 1256
rect 932 1198 1144 1204
rect 200 456 412 462
rect 200 404 201 456
rect 253 404 412 456
rect 200 398 412 404
rect 200 74 264 398
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 348 74 412 398
rect 348 22 354 74
rect 406 22 412 74
rect 348 16 412 22
rect 932 456 1144 462
rect 932 404 933 456
rect 985 404 1144 456
rect 932 398 1144 404
rect 932 74 996 398
rect 932 22 938 74
rect 990 22 996 74
rect 932 16 996 22
rect 1080 74 1144 398
rect 1080 22 1086 74
rect 1138 22 1144 74
rect 1080 16 1144 22
use sky130_fd_pr__nfet_01v8_lvt_AQYYSD  M8
timestamp 1797473395
transform 1 0 306 0 1 830
box -246 -710 246 710
use sky130_fd_pr__nfet_01v8_lvt_AQYYSD  M9
timestamp 1797473395
transform 1 0 1038 0 1 830
box -246 -710 246 710
<< labels >>
rlabel metal1 0 0 1380 96 0 vss
port 4 nsew power bidirectional
rlabel metal1 442 252 488 1408 0 vtb
port 1 nsew signal bidirectional
rlabel metal2 932 1198 1144 1262 0 outp
port 2 nsew signal bidirectional
rlabel metal2 200 1198 412 1262 0 outn
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1380 1656
<< end >>
