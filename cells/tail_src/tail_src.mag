magic
tech sky130A
magscale 1 2
timestamp 1797922476
<< checkpaint >>
rect -1200 2870 13534 4600
rect -7367 1356 13534 2870
rect -7367 -1260 13680 1356
rect -7367 -2870 7367 -1260
<< metal1 >>
rect 360 3162 12210 3208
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
rect 2037 2356 2089 2362
rect 2037 2298 2089 2304
rect 2253 2356 2305 2362
rect 2253 2298 2305 2304
rect 2469 2356 2521 2362
rect 2469 2298 2521 2304
rect 2685 2356 2737 2362
rect 2685 2298 2737 2304
rect 2901 2356 2953 2362
rect 2901 2298 2953 2304
rect 3117 2356 3169 2362
rect 3117 2298 3169 2304
rect 3333 2356 3385 2362
rect 3333 2298 3385 2304
rect 3549 2356 3601 2362
rect 3549 2298 3601 2304
rect 3765 2356 3817 2362
rect 3765 2298 3817 2304
rect 3981 2356 4033 2362
rect 3981 2298 4033 2304
rect 4197 2356 4249 2362
rect 4197 2298 4249 2304
rect 4413 2356 4465 2362
rect 4413 2298 4465 2304
rect 4629 2356 4681 2362
rect 4629 2298 4681 2304
rect 4845 2356 4897 2362
rect 4845 2298 4897 2304
rect 5061 2356 5113 2362
rect 5061 2298 5113 2304
rect 5277 2356 5329 2362
rect 5277 2298 5329 2304
rect 5493 2356 5545 2362
rect 5493 2298 5545 2304
rect 5709 2356 5761 2362
rect 5709 2298 5761 2304
rect 5925 2356 5977 2362
rect 5925 2298 5977 2304
rect 6141 2356 6193 2362
rect 6141 2298 6193 2304
rect 6357 2356 6409 2362
rect 6357 2298 6409 2304
rect 6573 2356 6625 2362
rect 6573 2298 6625 2304
rect 6789 2356 6841 2362
rect 6789 2298 6841 2304
rect 7005 2356 7057 2362
rect 7005 2298 7057 2304
rect 7221 2356 7273 2362
rect 7221 2298 7273 2304
rect 7437 2356 7489 2362
rect 7437 2298 7489 2304
rect 7653 2356 7705 2362
rect 7653 2298 7705 2304
rect 7869 2356 7921 2362
rect 7869 2298 7921 2304
rect 8085 2356 8137 2362
rect 8085 2298 8137 2304
rect 8301 2356 8353 2362
rect 8301 2298 8353 2304
rect 8517 2356 8569 2362
rect 8517 2298 8569 2304
rect 8733 2356 8785 2362
rect 8733 2298 8785 2304
rect 8949 2356 9001 2362
rect 8949 2298 9001 2304
rect 9165 2356 9217 2362
rect 9165 2298 9217 2304
rect 9381 2356 9433 2362
rect 9381 2298 9433 2304
rect 9597 2356 9649 2362
rect 9597 2298 9649 2304
rect 9813 2356 9865 2362
rect 9813 2298 9865 2304
rect 10029 2356 10081 2362
rect 10029 2298 10081 2304
rect 10245 2356 10297 2362
rect 10245 2298 10297 2304
rect 10461 2356 10513 2362
rect 10461 2298 10513 2304
rect 10677 2356 10729 2362
rect 10677 2298 10729 2304
rect 10893 2356 10945 2362
rect 10893 2298 10945 2304
rect 11109 2356 11161 2362
rect 11109 2298 11161 2304
rect 11325 2356 11377 2362
rect 11325 2298 11377 2304
rect 11541 2356 11593 2362
rect 11541 2298 11593 2304
rect 11757 2356 11809 2362
rect 11757 2298 11809 2304
rect 11973 2356 12025 2362
rect 11973 2298 12025 2304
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
rect 2145 1156 2197 1162
rect 2145 1098 2197 1104
rect 2361 1156 2413 1162
rect 2361 1098 2413 1104
rect 2577 1156 2629 1162
rect 2577 1098 2629 1104
rect 2793 1156 2845 1162
rect 2793 1098 2845 1104
rect 3009 1156 3061 1162
rect 3009 1098 3061 1104
rect 3225 1156 3277 1162
rect 3225 1098 3277 1104
rect 3441 1156 3493 1162
rect 3441 1098 3493 1104
rect 3657 1156 3709 1162
rect 3657 1098 3709 1104
rect 3873 1156 3925 1162
rect 3873 1098 3925 1104
rect 4089 1156 4141 1162
rect 4089 1098 4141 1104
rect 4305 1156 4357 1162
rect 4305 1098 4357 1104
rect 4521 1156 4573 1162
rect 4521 1098 4573 1104
rect 4737 1156 4789 1162
rect 4737 1098 4789 1104
rect 4953 1156 5005 1162
rect 4953 1098 5005 1104
rect 5169 1156 5221 1162
rect 5169 1098 5221 1104
rect 5385 1156 5437 1162
rect 5385 1098 5437 1104
rect 5601 1156 5653 1162
rect 5601 1098 5653 1104
rect 5817 1156 5869 1162
rect 5817 1098 5869 1104
rect 6033 1156 6085 1162
rect 6033 1098 6085 1104
rect 6249 1156 6301 1162
rect 6249 1098 6301 1104
rect 6465 1156 6517 1162
rect 6465 1098 6517 1104
rect 6681 1156 6733 1162
rect 6681 1098 6733 1104
rect 6897 1156 6949 1162
rect 6897 1098 6949 1104
rect 7113 1156 7165 1162
rect 7113 1098 7165 1104
rect 7329 1156 7381 1162
rect 7329 1098 7381 1104
rect 7545 1156 7597 1162
rect 7545 1098 7597 1104
rect 7761 1156 7813 1162
rect 7761 1098 7813 1104
rect 7977 1156 8029 1162
rect 7977 1098 8029 1104
rect 8193 1156 8245 1162
rect 8193 1098 8245 1104
rect 8409 1156 8461 1162
rect 8409 1098 8461 1104
rect 8625 1156 8677 1162
rect 8625 1098 8677 1104
rect 8841 1156 8893 1162
rect 8841 1098 8893 1104
rect 9057 1156 9109 1162
rect 9057 1098 9109 1104
rect 9273 1156 9325 1162
rect 9273 1098 9325 1104
rect 9489 1156 9541 1162
rect 9489 1098 9541 1104
rect 9705 1156 9757 1162
rect 9705 1098 9757 1104
rect 9921 1156 9973 1162
rect 9921 1098 9973 1104
rect 10137 1156 10189 1162
rect 10137 1098 10189 1104
rect 10353 1156 10405 1162
rect 10353 1098 10405 1104
rect 10569 1156 10621 1162
rect 10569 1098 10621 1104
rect 10785 1156 10837 1162
rect 10785 1098 10837 1104
rect 11001 1156 11053 1162
rect 11001 1098 11053 1104
rect 11217 1156 11269 1162
rect 11217 1098 11269 1104
rect 11433 1156 11485 1162
rect 11433 1098 11485 1104
rect 11649 1156 11701 1162
rect 11649 1098 11701 1104
rect 11865 1156 11917 1162
rect 11865 1098 11917 1104
rect 12081 1156 12133 1162
rect 12081 1098 12133 1104
rect 12164 298 12210 3162
rect 252 252 12210 298
rect 118 96 12216 196
rect 0 74 12420 96
rect 0 22 206 74
rect 258 22 2184 74
rect 2236 22 4163 74
rect 4215 22 6141 74
rect 6193 22 8119 74
rect 8171 22 10098 74
rect 10150 22 12076 74
rect 12128 22 12420 74
rect 0 0 12420 22
<< via1 >>
rect 309 2304 361 2356
rect 525 2304 577 2356
rect 741 2304 793 2356
rect 957 2304 1009 2356
rect 1173 2304 1225 2356
rect 1389 2304 1441 2356
rect 1605 2304 1657 2356
rect 1821 2304 1873 2356
rect 2037 2304 2089 2356
rect 2253 2304 2305 2356
rect 2469 2304 2521 2356
rect 2685 2304 2737 2356
rect 2901 2304 2953 2356
rect 3117 2304 3169 2356
rect 3333 2304 3385 2356
rect 3549 2304 3601 2356
rect 3765 2304 3817 2356
rect 3981 2304 4033 2356
rect 4197 2304 4249 2356
rect 4413 2304 4465 2356
rect 4629 2304 4681 2356
rect 4845 2304 4897 2356
rect 5061 2304 5113 2356
rect 5277 2304 5329 2356
rect 5493 2304 5545 2356
rect 5709 2304 5761 2356
rect 5925 2304 5977 2356
rect 6141 2304 6193 2356
rect 6357 2304 6409 2356
rect 6573 2304 6625 2356
rect 6789 2304 6841 2356
rect 7005 2304 7057 2356
rect 7221 2304 7273 2356
rect 7437 2304 7489 2356
rect 7653 2304 7705 2356
rect 7869 2304 7921 2356
rect 8085 2304 8137 2356
rect 8301 2304 8353 2356
rect 8517 2304 8569 2356
rect 8733 2304 8785 2356
rect 8949 2304 9001 2356
rect 9165 2304 9217 2356
rect 9381 2304 9433 2356
rect 9597 2304 9649 2356
rect 9813 2304 9865 2356
rect 10029 2304 10081 2356
rect 10245 2304 10297 2356
rect 10461 2304 10513 2356
rect 10677 2304 10729 2356
rect 10893 2304 10945 2356
rect 11109 2304 11161 2356
rect 11325 2304 11377 2356
rect 11541 2304 11593 2356
rect 11757 2304 11809 2356
rect 11973 2304 12025 2356
rect 201 1104 253 1156
rect 417 1104 469 1156
rect 633 1104 685 1156
rect 849 1104 901 1156
rect 1065 1104 1117 1156
rect 1281 1104 1333 1156
rect 1497 1104 1549 1156
rect 1713 1104 1765 1156
rect 1929 1104 1981 1156
rect 2145 1104 2197 1156
rect 2361 1104 2413 1156
rect 2577 1104 2629 1156
rect 2793 1104 2845 1156
rect 3009 1104 3061 1156
rect 3225 1104 3277 1156
rect 3441 1104 3493 1156
rect 3657 1104 3709 1156
rect 3873 1104 3925 1156
rect 4089 1104 4141 1156
rect 4305 1104 4357 1156
rect 4521 1104 4573 1156
rect 4737 1104 4789 1156
rect 4953 1104 5005 1156
rect 5169 1104 5221 1156
rect 5385 1104 5437 1156
rect 5601 1104 5653 1156
rect 5817 1104 5869 1156
rect 6033 1104 6085 1156
rect 6249 1104 6301 1156
rect 6465 1104 6517 1156
rect 6681 1104 6733 1156
rect 6897 1104 6949 1156
rect 7113 1104 7165 1156
rect 7329 1104 7381 1156
rect 7545 1104 7597 1156
rect 7761 1104 7813 1156
rect 7977 1104 8029 1156
rect 8193 1104 8245 1156
rect 8409 1104 8461 1156
rect 8625 1104 8677 1156
rect 8841 1104 8893 1156
rect 9057 1104 9109 1156
rect 9273 1104 9325 1156
rect 9489 1104 9541 1156
rect 9705 1104 9757 1156
rect 9921 1104 9973 1156
rect 10137 1104 10189 1156
rect 10353 1104 10405 1156
rect 10569 1104 10621 1156
rect 10785 1104 10837 1156
rect 11001 1104 11053 1156
rect 11217 1104 11269 1156
rect 11433 1104 11485 1156
rect 11649 1104 11701 1156
rect 11865 1104 11917 1156
rect 12081 1104 12133 1156
rect 206 22 258 74
rect 2184 22 2236 74
rect 4163 22 4215 74
rect 6141 22 6193 74
rect 8119 22 8171 74
rect 10098 22 10150 74
rect 12076 22 12128 74
<< metal2 >>
rect 200 2356 12134 2362
rect 200 2304 309 2356
rect 361 2304 525 2356
rect 577 2304 741 2356
rect 793 2304 957 2356
rect 1009 2304 1173 2356
rect 1225 2304 1389 2356
rect 1441 2304 1605 2356
rect 1657 2304 1821 2356
rect 1873 2304 2037 2356
rect 2089 2304 2253 2356
rect 2305 2304 2469 2356
rect 2521 2304 2685 2356
rect 2737 2304 2901 2356
rect 2953 2304 3117 2356
rect 3169 2304 3333 2356
rect 3385 2304 3549 2356
rect 3601 2304 3765 2356
rect 3817 2304 3981 2356
rect 4033 2304 4197 2356
rect 4249 2304 4413 2356
rect 4465 2304 4629 2356
rect 4681 2304 4845 2356
rect 4897 2304 5061 2356
rect 5113 2304 5277 2356
rect 5329 2304 5493 2356
rect 5545 2304 5709 2356
rect 5761 2304 5925 2356
rect 5977 2304 6141 2356
rect 6193 2304 6357 2356
rect 6409 2304 6573 2356
rect 6625 2304 6789 2356
rect 6841 2304 7005 2356
rect 7057 2304 7221 2356
rect 7273 2304 7437 2356
rect 7489 2304 7653 2356
rect 7705 2304 7869 2356
rect 7921 2304 8085 2356
rect 8137 2304 8301 2356
rect 8353 2304 8517 2356
rect 8569 2304 8733 2356
rect 8785 2304 8949 2356
rect 9001 2304 9165 2356
rect 9217 2304 9381 2356
rect 9433 2304 9597 2356
rect 9649 2304 9813 2356
rect 9865 2304 10029 2356
rect 10081 2304 10245 2356
rect 10297 2304 10461 2356
rect 10513 2304 10677 2356
rect 10729 2304 10893 2356
rect 10945 2304 11109 2356
rect 11161 2304 11325 2356
rect 11377 2304 11541 2356
rect 11593 2304 11757 2356
rect 11809 2304 11973 2356
rect 12025 2304 12134 2356
rect 200 2298 12134 2304
rect 200 1156 12134 1162
rect 200 1104 201 1156
rect 253 1104 417 1156
rect 469 1104 633 1156
rect 685 1104 849 1156
rect 901 1104 1065 1156
rect 1117 1104 1281 1156
rect 1333 1104 1497 1156
rect 1549 1104 1713 1156
rect 1765 1104 1929 1156
rect 1981 1104 2145 1156
rect 2197 1104 2361 1156
rect 2413 1104 2577 1156
rect 2629 1104 2793 1156
rect 2845 1104 3009 1156
rect 3061 1104 3225 1156
rect 3277 1104 3441 1156
rect 3493 1104 3657 1156
rect 3709 1104 3873 1156
rect 3925 1104 4089 1156
rect 4141 1104 4305 1156
rect 4357 1104 4521 1156
rect 4573 1104 4737 1156
rect 4789 1104 4953 1156
rect 5005 1104 5169 1156
rect 5221 1104 5385 1156
rect 5437 1104 5601 1156
rect 5653 1104 5817 1156
rect 5869 1104 6033 1156
rect 6085 1104 6249 1156
rect 6301 1104 6465 1156
rect 6517 1104 6681 1156
rect 6733 1104 6897 1156
rect 6949 1104 7113 1156
rect 7165 1104 7329 1156
rect 7381 1104 7545 1156
rect 7597 1104 7761 1156
rect 7813 1104 7977 1156
rect 8029 1104 8193 1156
rect 8245 1104 8409 1156
rect 8461 1104 8625 1156
rect 8677 1104 8841 1156
rect 8893 1104 9057 1156
rect 9109 1104 9273 1156
rect 9325 1104 9489 1156
rect 9541 1104 9705 1156
rect 9757 1104 9921 1156
rect 9973 1104 10137 1156
rect 10189 1104 10353 1156
rect 10405 1104 10569 1156
rect 10621 1104 10785 1156
rect 10837 1104 11001 1156
rect 11053 1104 11217 1156
rect 11269 1104 11433 1156
rect 11485 1104 11649 1156
rect 11701 1104 11865 1156
rect 11917 1104 12081 1156
rect 12133 1104 12134 1156
rect 200 1098 12134 1104
rect 200 74 264 1098
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 2178 74 2242 1098
rect 2178 22 2184 74
rect 2236 22 2242 74
rect 2178 16 2242 22
rect 4157 74 4221 1098
rect 4157 22 4163 74
rect 4215 22 4221 74
rect 4157 16 4221 22
rect 6135 74 6199 1098
rect 6135 22 6141 74
rect 6193 22 6199 74
rect 6135 16 6199 22
rect 8113 74 8177 1098
rect 8113 22 8119 74
rect 8171 22 8177 74
rect 8113 16 8177 22
rect 10092 74 10156 1098
rect 10092 22 10098 74
rect 10150 22 10156 74
rect 10092 16 10156 22
rect 12070 74 12134 1098
rect 12070 22 12076 74
rect 12128 22 12134 74
rect 12070 16 12134 22
use sky130_fd_pr__nfet_01v8_lvt_DXHL4H  M7
timestamp 1797922475
transform 1 0 6167 0 1 1730
box -6107 -1610 6107 1610
<< labels >>
rlabel metal1 0 0 12420 96 0 vss
port 3 nsew power bidirectional
rlabel metal2 200 2298 12134 2362 0 tail
port 1 nsew signal bidirectional
rlabel metal1 12164 252 12210 3208 0 vtb
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 12420 3404
<< end >>
