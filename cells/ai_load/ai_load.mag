magic
tech sky130A
magscale 1 2
timestamp 1797408870
<< checkpaint >>
rect 318 3998 3038 4004
rect -1054 2170 4458 3998
rect -1619 -1054 4458 2170
rect -1619 -1060 3038 -1054
rect -1619 -2170 1619 -1060
<< dnwell >>
rect 286 286 3118 2658
<< nwell >>
rect 1578 2738 1778 2744
rect 206 2452 3198 2738
rect 206 492 492 2452
rect 1578 492 1778 2452
rect 2912 492 3198 2452
rect 206 206 3198 492
rect 1578 200 1778 206
<< nsubdiff >>
rect 289 2612 3115 2655
rect 289 332 332 2612
rect 366 2535 3038 2578
rect 366 409 409 2535
rect 2995 409 3038 2535
rect 366 366 3038 409
rect 3072 332 3115 2612
rect 289 289 3115 332
<< nsubdiffcont >>
rect 332 2578 3072 2612
rect 332 366 366 2578
rect 3038 366 3072 2578
rect 332 332 3072 366
<< locali >>
rect 309 2612 3095 2635
rect 309 332 332 2612
rect 366 2555 3038 2578
rect 366 389 389 2555
rect 3015 389 3038 2555
rect 366 366 3038 389
rect 3072 332 3095 2612
rect 309 309 3095 332
<< viali >>
rect 332 2578 3072 2612
rect 332 366 366 2578
rect 3038 366 3072 2578
rect 332 332 3072 366
<< metal1 >>
rect 309 2621 3095 2635
rect 309 2612 973 2621
rect 1025 2612 2331 2621
rect 2383 2612 3095 2621
rect 309 332 332 2612
rect 366 2569 973 2578
rect 1025 2569 2331 2578
rect 2383 2569 3038 2578
rect 366 2555 3038 2569
rect 366 389 389 2555
rect 704 2162 1172 2208
rect 2280 2162 2652 2208
rect 704 698 750 2162
rect 877 1696 929 1702
rect 877 1638 929 1644
rect 1069 1696 1121 1702
rect 1069 1638 1121 1644
rect 2235 1696 2287 1702
rect 2235 1638 2287 1644
rect 2427 1696 2479 1702
rect 2427 1638 2479 1644
rect 781 1216 833 1222
rect 781 1158 833 1164
rect 973 1216 1025 1222
rect 973 1158 1025 1164
rect 1165 1216 1217 1222
rect 1165 1158 1217 1164
rect 2139 1216 2191 1222
rect 2139 1158 2191 1164
rect 2331 1216 2383 1222
rect 2331 1158 2383 1164
rect 2523 1216 2575 1222
rect 2523 1158 2575 1164
rect 2606 698 2652 2162
rect 704 652 1076 698
rect 2184 652 2652 698
rect 786 599 838 605
rect 786 541 838 547
rect 1160 599 1212 605
rect 1160 541 1212 547
rect 2144 599 2196 605
rect 2144 541 2196 547
rect 2518 599 2570 605
rect 2518 541 2570 547
rect 3015 389 3038 2555
rect 366 366 3038 389
rect 3072 332 3095 2612
rect 309 309 3095 332
<< via1 >>
rect 973 2612 1025 2621
rect 2331 2612 2383 2621
rect 973 2578 1025 2612
rect 2331 2578 2383 2612
rect 973 2569 1025 2578
rect 2331 2569 2383 2578
rect 877 1644 929 1696
rect 1069 1644 1121 1696
rect 2235 1644 2287 1696
rect 2427 1644 2479 1696
rect 781 1164 833 1216
rect 973 1164 1025 1216
rect 1165 1164 1217 1216
rect 2139 1164 2191 1216
rect 2331 1164 2383 1216
rect 2523 1164 2575 1216
rect 786 547 838 599
rect 1160 547 1212 599
rect 2144 547 2196 599
rect 2518 547 2570 599
<< metal2 >>
rect 967 2621 1031 2627
rect 967 2569 973 2621
rect 1025 2569 1031 2621
rect 967 1702 1031 2569
rect 2325 2621 2389 2627
rect 2325 2569 2331 2621
rect 2383 2569 2389 2621
rect 2325 1702 2389 2569
rect 780 1696 1218 1702
rect 780 1644 877 1696
rect 929 1644 1069 1696
rect 1121 1644 1218 1696
rect 780 1638 1218 1644
rect 2138 1696 2576 1702
rect 2138 1644 2235 1696
rect 2287 1644 2427 1696
rect 2479 1644 2576 1696
rect 2138 1638 2576 1644
rect 780 1216 1218 1222
rect 780 1164 781 1216
rect 833 1164 973 1216
rect 1025 1164 1165 1216
rect 1217 1164 1218 1216
rect 780 1158 1218 1164
rect 780 599 844 1158
rect 780 547 786 599
rect 838 547 844 599
rect 780 541 844 547
rect 1154 599 1218 1158
rect 1154 547 1160 599
rect 1212 547 1218 599
rect 1154 541 1218 547
rect 2138 1216 2576 1222
rect 2138 1164 2139 1216
rect 2191 1164 2331 1216
rect 2383 1164 2523 1216
rect 2575 1164 2576 1216
rect 2138 1158 2576 1164
rect 2138 599 2202 1158
rect 2138 547 2144 599
rect 2196 547 2202 599
rect 2138 541 2202 547
rect 2512 599 2576 1158
rect 2512 547 2518 599
rect 2570 547 2576 599
rect 2512 541 2576 547
use sky130_fd_pr__nfet_01v8_lvt_6H9XMY  M3
timestamp 1797408870
transform 1 0 999 0 1 1430
box -359 -910 359 910
use sky130_fd_pr__nfet_01v8_lvt_6H9XMY  M4
timestamp 1797408870
transform 1 0 2357 0 1 1430
box -359 -910 359 910
<< labels >>
rlabel metal1 704 652 750 2208 0 g3
port 3 nsew signal bidirectional
rlabel metal1 2606 652 2652 2208 0 g4
port 4 nsew signal bidirectional
rlabel metal2 2138 1158 2576 1222 0 outp
port 1 nsew signal bidirectional
rlabel metal2 780 1158 1218 1222 0 outn
port 2 nsew signal bidirectional
rlabel metal1 309 2555 3038 2635 0 vdd
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 3404 2944
<< end >>
