magic
tech sky130A
magscale 1 2
timestamp 1797408727
<< checkpaint >>
rect -1200 2870 6710 4600
rect -3955 1356 6710 2870
rect -3955 -1260 6780 1356
rect -3955 -2870 3955 -1260
<< metal1 >>
rect 260 3162 5386 3208
rect 359 2356 411 2362
rect 359 2298 411 2304
rect 675 2356 727 2362
rect 675 2298 727 2304
rect 991 2356 1043 2362
rect 991 2298 1043 2304
rect 1307 2356 1359 2362
rect 1307 2298 1359 2304
rect 1623 2356 1675 2362
rect 1623 2298 1675 2304
rect 1939 2356 1991 2362
rect 1939 2298 1991 2304
rect 2255 2356 2307 2362
rect 2255 2298 2307 2304
rect 2571 2356 2623 2362
rect 2571 2298 2623 2304
rect 2887 2356 2939 2362
rect 2887 2298 2939 2304
rect 3203 2356 3255 2362
rect 3203 2298 3255 2304
rect 3519 2356 3571 2362
rect 3519 2298 3571 2304
rect 3835 2356 3887 2362
rect 3835 2298 3887 2304
rect 4151 2356 4203 2362
rect 4151 2298 4203 2304
rect 4467 2356 4519 2362
rect 4467 2298 4519 2304
rect 4783 2356 4835 2362
rect 4783 2298 4835 2304
rect 5099 2356 5151 2362
rect 5099 2298 5151 2304
rect 201 1156 253 1162
rect 201 1098 253 1104
rect 517 1156 569 1162
rect 517 1098 569 1104
rect 833 1156 885 1162
rect 833 1098 885 1104
rect 1149 1156 1201 1162
rect 1149 1098 1201 1104
rect 1465 1156 1517 1162
rect 1465 1098 1517 1104
rect 1781 1156 1833 1162
rect 1781 1098 1833 1104
rect 2097 1156 2149 1162
rect 2097 1098 2149 1104
rect 2413 1156 2465 1162
rect 2413 1098 2465 1104
rect 2729 1156 2781 1162
rect 2729 1098 2781 1104
rect 3045 1156 3097 1162
rect 3045 1098 3097 1104
rect 3361 1156 3413 1162
rect 3361 1098 3413 1104
rect 3677 1156 3729 1162
rect 3677 1098 3729 1104
rect 3993 1156 4045 1162
rect 3993 1098 4045 1104
rect 4309 1156 4361 1162
rect 4309 1098 4361 1104
rect 4625 1156 4677 1162
rect 4625 1098 4677 1104
rect 4941 1156 4993 1162
rect 4941 1098 4993 1104
rect 5257 1156 5309 1162
rect 5257 1098 5309 1104
rect 5340 298 5386 3162
rect 260 252 5386 298
rect 118 96 5392 196
rect 0 74 5520 96
rect 0 22 206 74
rect 258 22 1888 74
rect 1940 22 3570 74
rect 3622 22 5252 74
rect 5304 22 5520 74
rect 0 0 5520 22
<< via1 >>
rect 359 2304 411 2356
rect 675 2304 727 2356
rect 991 2304 1043 2356
rect 1307 2304 1359 2356
rect 1623 2304 1675 2356
rect 1939 2304 1991 2356
rect 2255 2304 2307 2356
rect 2571 2304 2623 2356
rect 2887 2304 2939 2356
rect 3203 2304 3255 2356
rect 3519 2304 3571 2356
rect 3835 2304 3887 2356
rect 4151 2304 4203 2356
rect 4467 2304 4519 2356
rect 4783 2304 4835 2356
rect 5099 2304 5151 2356
rect 201 1104 253 1156
rect 517 1104 569 1156
rect 833 1104 885 1156
rect 1149 1104 1201 1156
rect 1465 1104 1517 1156
rect 1781 1104 1833 1156
rect 2097 1104 2149 1156
rect 2413 1104 2465 1156
rect 2729 1104 2781 1156
rect 3045 1104 3097 1156
rect 3361 1104 3413 1156
rect 3677 1104 3729 1156
rect 3993 1104 4045 1156
rect 4309 1104 4361 1156
rect 4625 1104 4677 1156
rect 4941 1104 4993 1156
rect 5257 1104 5309 1156
rect 206 22 258 74
rect 1888 22 1940 74
rect 3570 22 3622 74
rect 5252 22 5304 74
<< metal2 >>
rect 200 2356 5310 2362
rect 200 2304 359 2356
rect 411 2304 675 2356
rect 727 2304 991 2356
rect 1043 2304 1307 2356
rect 1359 2304 1623 2356
rect 1675 2304 1939 2356
rect 1991 2304 2255 2356
rect 2307 2304 2571 2356
rect 2623 2304 2887 2356
rect 2939 2304 3203 2356
rect 3255 2304 3519 2356
rect 3571 2304 3835 2356
rect 3887 2304 4151 2356
rect 4203 2304 4467 2356
rect 4519 2304 4783 2356
rect 4835 2304 5099 2356
rect 5151 2304 5310 2356
rect 200 2298 5310 2304
rect 200 1156 5310 1162
rect 200 1104 201 1156
rect 253 1104 517 1156
rect 569 1104 833 1156
rect 885 1104 1149 1156
rect 1201 1104 1465 1156
rect 1517 1104 1781 1156
rect 1833 1104 2097 1156
rect 2149 1104 2413 1156
rect 2465 1104 2729 1156
rect 2781 1104 3045 1156
rect 3097 1104 3361 1156
rect 3413 1104 3677 1156
rect 3729 1104 3993 1156
rect 4045 1104 4309 1156
rect 4361 1104 4625 1156
rect 4677 1104 4941 1156
rect 4993 1104 5257 1156
rect 5309 1104 5310 1156
rect 200 1098 5310 1104
rect 200 74 264 1098
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 1882 74 1946 1098
rect 1882 22 1888 74
rect 1940 22 1946 74
rect 1882 16 1946 22
rect 3564 74 3628 1098
rect 3564 22 3570 74
rect 3622 22 3628 74
rect 3564 16 3628 22
rect 5246 74 5310 1098
rect 5246 22 5252 74
rect 5304 22 5310 74
rect 5246 16 5310 22
use sky130_fd_pr__nfet_01v8_lvt_5RG7LQ  M7
timestamp 1797408727
transform 1 0 2755 0 1 1730
box -2695 -1610 2695 1610
<< labels >>
rlabel metal1 0 0 5520 96 0 vss
port 3 nsew power bidirectional
rlabel metal2 200 2298 5310 2362 0 tail
port 1 nsew signal bidirectional
rlabel metal1 5340 252 5386 3208 0 vtb
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5520 3404
<< end >>
