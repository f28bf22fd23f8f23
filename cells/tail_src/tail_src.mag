magic
tech sky130A
magscale 1 2
timestamp 1797426032
<< checkpaint >>
rect -1200 2870 3382 4600
rect -2291 1356 3382 2870
rect -2291 -1260 3468 1356
rect -2291 -2870 2291 -1260
<< metal1 >>
rect 360 3162 2058 3208
rect 309 2356 361 2362
rect 309 2298 361 2304
rect 525 2356 577 2362
rect 525 2298 577 2304
rect 741 2356 793 2362
rect 741 2298 793 2304
rect 957 2356 1009 2362
rect 957 2298 1009 2304
rect 1173 2356 1225 2362
rect 1173 2298 1225 2304
rect 1389 2356 1441 2362
rect 1389 2298 1441 2304
rect 1605 2356 1657 2362
rect 1605 2298 1657 2304
rect 1821 2356 1873 2362
rect 1821 2298 1873 2304
rect 201 1156 253 1162
rect 201 1098 253 1104
rect 417 1156 469 1162
rect 417 1098 469 1104
rect 633 1156 685 1162
rect 633 1098 685 1104
rect 849 1156 901 1162
rect 849 1098 901 1104
rect 1065 1156 1117 1162
rect 1065 1098 1117 1104
rect 1281 1156 1333 1162
rect 1281 1098 1333 1104
rect 1497 1156 1549 1162
rect 1497 1098 1549 1104
rect 1713 1156 1765 1162
rect 1713 1098 1765 1104
rect 1929 1156 1981 1162
rect 1929 1098 1981 1104
rect 2012 298 2058 3162
rect 252 252 2058 298
rect 118 96 2064 196
rect 0 74 2208 96
rect 0 22 206 74
rect 258 22 1924 74
rect 1976 22 2208 74
rect 0 0 2208 22
<< via1 >>
rect 309 2304 361 2356
rect 525 2304 577 2356
rect 741 2304 793 2356
rect 957 2304 1009 2356
rect 1173 2304 1225 2356
rect 1389 2304 1441 2356
rect 1605 2304 1657 2356
rect 1821 2304 1873 2356
rect 201 1104 253 1156
rect 417 1104 469 1156
rect 633 1104 685 1156
rect 849 1104 901 1156
rect 1065 1104 1117 1156
rect 1281 1104 1333 1156
rect 1497 1104 1549 1156
rect 1713 1104 1765 1156
rect 1929 1104 1981 1156
rect 206 22 258 74
rect 1924 22 1976 74
<< metal2 >>
rect 200 2356 1982 2362
rect 200 2304 309 2356
rect 361 2304 525 2356
rect 577 2304 741 2356
rect 793 2304 957 2356
rect 1009 2304 1173 2356
rect 1225 2304 1389 2356
rect 1441 2304 1605 2356
rect 1657 2304 1821 2356
rect 1873 2304 1982 2356
rect 200 2298 1982 2304
rect 200 1156 1982 1162
rect 200 1104 201 1156
rect 253 1104 417 1156
rect 469 1104 633 1156
rect 685 1104 849 1156
rect 901 1104 1065 1156
rect 1117 1104 1281 1156
rect 1333 1104 1497 1156
rect 1549 1104 1713 1156
rect 1765 1104 1929 1156
rect 1981 1104 1982 1156
rect 200 1098 1982 1104
rect 200 74 264 1098
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 1918 74 1982 1098
rect 1918 22 1924 74
rect 1976 22 1982 74
rect 1918 16 1982 22
use sky130_fd_pr__nfet_01v8_lvt_SQNACU  M7
timestamp 1797426032
transform 1 0 1091 0 1 1730
box -1031 -1610 1031 1610
<< labels >>
rlabel metal1 0 0 2208 96 0 vss
port 3 nsew power bidirectional
rlabel metal2 200 2298 1982 2362 0 tail
port 1 nsew signal bidirectional
rlabel metal1 2012 252 2058 3208 0 vtb
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2208 3404
<< end >>
