magic
tech sky130A
magscale 1 2
timestamp 1797409431
<< checkpaint >>
rect -1260 8856 9632 11472
rect 397 8694 9504 8856
rect 206 6610 9504 8694
rect 206 5800 6606 6610
rect 6920 5800 9504 6610
rect -1200 3470 9504 5800
rect -5219 1356 9504 3470
rect -5219 -1260 9632 1356
rect -5219 -3470 5219 -1260
<< dnwell >>
rect 1546 5066 5266 7354
<< nwell >>
rect 1466 7148 5346 7434
rect 1466 5272 1752 7148
rect 5060 5272 5346 7148
rect 1466 4986 5346 5272
<< nsubdiff >>
rect 1549 7308 5263 7351
rect 1549 5112 1592 7308
rect 1626 7231 5186 7274
rect 1626 5189 1669 7231
rect 5143 5189 5186 7231
rect 1626 5146 5186 5189
rect 5220 5112 5263 7308
rect 1549 5069 5263 5112
<< nsubdiffcont >>
rect 1592 7274 5220 7308
rect 1592 5146 1626 7274
rect 5186 5146 5220 7274
rect 1592 5112 5220 5146
<< locali >>
rect 1569 7308 5243 7331
rect 1569 5112 1592 7308
rect 1626 7251 5186 7274
rect 1626 5169 1649 7251
rect 5163 5169 5186 7251
rect 1626 5146 5186 5169
rect 5220 5112 5243 7308
rect 1569 5089 5243 5112
<< viali >>
rect 1592 7274 5220 7308
rect 1592 5146 1626 7274
rect 5186 5146 5220 7274
rect 1592 5112 5220 5146
<< metal1 >>
rect 0 10190 8372 10212
rect 0 10138 1663 10190
rect 1715 10138 2583 10190
rect 2635 10138 2683 10190
rect 2735 10138 4261 10190
rect 4313 10138 4361 10190
rect 4413 10138 8372 10190
rect 0 10116 8372 10138
rect 2583 9483 2635 9489
rect 2583 9425 2635 9431
rect 2683 9483 2735 9489
rect 2683 9425 2735 9431
rect 4261 9483 4313 9489
rect 4261 9425 4313 9431
rect 4361 9483 4413 9489
rect 4361 9425 4413 9431
rect 2583 8353 2635 8359
rect 2583 8295 2635 8301
rect 2683 8353 2735 8359
rect 2683 8295 2735 8301
rect 4261 8353 4313 8359
rect 4261 8295 4313 8301
rect 4361 8353 4413 8359
rect 4361 8295 4413 8301
rect 8186 7919 8238 7925
rect 1978 7870 8186 7916
rect 8238 7870 8244 7916
rect 8186 7861 8238 7867
rect 1569 7317 5243 7331
rect 1569 7308 1663 7317
rect 1715 7308 5243 7317
rect 1569 5112 1592 7308
rect 1626 7265 1663 7274
rect 1715 7265 5186 7274
rect 1626 7251 5186 7265
rect 1626 5169 1649 7251
rect 1844 6942 3080 6988
rect 3828 6942 4968 6988
rect 1844 5478 1890 6942
rect 2017 6516 2069 6522
rect 2017 6458 2069 6464
rect 2209 6516 2261 6522
rect 2209 6458 2261 6464
rect 2401 6516 2453 6522
rect 2401 6458 2453 6464
rect 2593 6516 2645 6522
rect 2593 6458 2645 6464
rect 2785 6516 2837 6522
rect 2785 6458 2837 6464
rect 2977 6516 3029 6522
rect 2977 6458 3029 6464
rect 3783 6516 3835 6522
rect 3783 6458 3835 6464
rect 3975 6516 4027 6522
rect 3975 6458 4027 6464
rect 4167 6516 4219 6522
rect 4167 6458 4219 6464
rect 4359 6516 4411 6522
rect 4359 6458 4411 6464
rect 4551 6516 4603 6522
rect 4551 6458 4603 6464
rect 4743 6516 4795 6522
rect 4743 6458 4795 6464
rect 1921 5956 1973 5962
rect 1921 5898 1973 5904
rect 2113 5956 2165 5962
rect 2113 5898 2165 5904
rect 2305 5956 2357 5962
rect 2305 5898 2357 5904
rect 2497 5956 2549 5962
rect 2497 5898 2549 5904
rect 2689 5956 2741 5962
rect 2689 5898 2741 5904
rect 2881 5956 2933 5962
rect 2881 5898 2933 5904
rect 3073 5956 3125 5962
rect 3073 5898 3125 5904
rect 3687 5956 3739 5962
rect 3687 5898 3739 5904
rect 3879 5956 3931 5962
rect 3879 5898 3931 5904
rect 4071 5956 4123 5962
rect 4071 5898 4123 5904
rect 4263 5956 4315 5962
rect 4263 5898 4315 5904
rect 4455 5956 4507 5962
rect 4455 5898 4507 5904
rect 4647 5956 4699 5962
rect 4647 5898 4699 5904
rect 4839 5956 4891 5962
rect 4839 5898 4891 5904
rect 4922 5478 4968 6942
rect 1844 5432 2984 5478
rect 3732 5432 4968 5478
rect 1926 5379 1978 5385
rect 1926 5321 1978 5327
rect 3068 5379 3120 5385
rect 3068 5321 3120 5327
rect 3692 5379 3744 5385
rect 3692 5321 3744 5327
rect 4834 5379 4886 5385
rect 4834 5321 4886 5327
rect 5163 5169 5186 7251
rect 1626 5146 5186 5169
rect 5220 5112 5243 7308
rect 1569 5089 5243 5112
rect 124 4362 7778 4408
rect 124 298 170 4362
rect 359 3456 411 3462
rect 359 3398 411 3404
rect 675 3456 727 3462
rect 675 3398 727 3404
rect 991 3456 1043 3462
rect 991 3398 1043 3404
rect 1307 3456 1359 3462
rect 1307 3398 1359 3404
rect 1623 3456 1675 3462
rect 1623 3398 1675 3404
rect 1939 3456 1991 3462
rect 1939 3398 1991 3404
rect 2255 3456 2307 3462
rect 2255 3398 2307 3404
rect 2571 3456 2623 3462
rect 2571 3398 2623 3404
rect 2887 3456 2939 3462
rect 2887 3398 2939 3404
rect 3203 3456 3255 3462
rect 3203 3398 3255 3404
rect 3519 3456 3571 3462
rect 3519 3398 3571 3404
rect 3835 3456 3887 3462
rect 3835 3398 3887 3404
rect 4151 3456 4203 3462
rect 4151 3398 4203 3404
rect 4467 3456 4519 3462
rect 4467 3398 4519 3404
rect 4783 3456 4835 3462
rect 4783 3398 4835 3404
rect 5099 3456 5151 3462
rect 5099 3398 5151 3404
rect 5415 3456 5467 3462
rect 5415 3398 5467 3404
rect 5731 3456 5783 3462
rect 5731 3398 5783 3404
rect 6047 3456 6099 3462
rect 6047 3398 6099 3404
rect 6363 3456 6415 3462
rect 6363 3398 6415 3404
rect 6679 3456 6731 3462
rect 6679 3398 6731 3404
rect 6995 3456 7047 3462
rect 6995 3398 7047 3404
rect 7311 3456 7363 3462
rect 7311 3398 7363 3404
rect 7627 3456 7679 3462
rect 7627 3398 7679 3404
rect 359 3356 411 3362
rect 359 3298 411 3304
rect 675 3356 727 3362
rect 675 3298 727 3304
rect 991 3356 1043 3362
rect 991 3298 1043 3304
rect 1307 3356 1359 3362
rect 1307 3298 1359 3304
rect 1623 3356 1675 3362
rect 1623 3298 1675 3304
rect 1939 3356 1991 3362
rect 1939 3298 1991 3304
rect 2255 3356 2307 3362
rect 2255 3298 2307 3304
rect 2571 3356 2623 3362
rect 2571 3298 2623 3304
rect 2887 3356 2939 3362
rect 2887 3298 2939 3304
rect 3203 3356 3255 3362
rect 3203 3298 3255 3304
rect 3519 3356 3571 3362
rect 3519 3298 3571 3304
rect 3835 3356 3887 3362
rect 3835 3298 3887 3304
rect 4151 3356 4203 3362
rect 4151 3298 4203 3304
rect 4467 3356 4519 3362
rect 4467 3298 4519 3304
rect 4783 3356 4835 3362
rect 4783 3298 4835 3304
rect 5099 3356 5151 3362
rect 5099 3298 5151 3304
rect 5415 3356 5467 3362
rect 5415 3298 5467 3304
rect 5731 3356 5783 3362
rect 5731 3298 5783 3304
rect 6047 3356 6099 3362
rect 6047 3298 6099 3304
rect 6363 3356 6415 3362
rect 6363 3298 6415 3304
rect 6679 3356 6731 3362
rect 6679 3298 6731 3304
rect 6995 3356 7047 3362
rect 6995 3298 7047 3304
rect 7311 3356 7363 3362
rect 7311 3298 7363 3304
rect 7627 3356 7679 3362
rect 7627 3298 7679 3304
rect 359 3256 411 3262
rect 359 3198 411 3204
rect 675 3256 727 3262
rect 675 3198 727 3204
rect 991 3256 1043 3262
rect 991 3198 1043 3204
rect 1307 3256 1359 3262
rect 1307 3198 1359 3204
rect 1623 3256 1675 3262
rect 1623 3198 1675 3204
rect 1939 3256 1991 3262
rect 1939 3198 1991 3204
rect 2255 3256 2307 3262
rect 2255 3198 2307 3204
rect 2571 3256 2623 3262
rect 2571 3198 2623 3204
rect 2887 3256 2939 3262
rect 2887 3198 2939 3204
rect 3203 3256 3255 3262
rect 3203 3198 3255 3204
rect 3519 3256 3571 3262
rect 3519 3198 3571 3204
rect 3835 3256 3887 3262
rect 3835 3198 3887 3204
rect 4151 3256 4203 3262
rect 4151 3198 4203 3204
rect 4467 3256 4519 3262
rect 4467 3198 4519 3204
rect 4783 3256 4835 3262
rect 4783 3198 4835 3204
rect 5099 3256 5151 3262
rect 5099 3198 5151 3204
rect 5415 3256 5467 3262
rect 5415 3198 5467 3204
rect 5731 3256 5783 3262
rect 5731 3198 5783 3204
rect 6047 3256 6099 3262
rect 6047 3198 6099 3204
rect 6363 3256 6415 3262
rect 6363 3198 6415 3204
rect 6679 3256 6731 3262
rect 6679 3198 6731 3204
rect 6995 3256 7047 3262
rect 6995 3198 7047 3204
rect 7311 3256 7363 3262
rect 7311 3198 7363 3204
rect 7627 3256 7679 3262
rect 7627 3198 7679 3204
rect 201 1456 253 1462
rect 201 1398 253 1404
rect 517 1456 569 1462
rect 517 1398 569 1404
rect 833 1456 885 1462
rect 833 1398 885 1404
rect 1149 1456 1201 1462
rect 1149 1398 1201 1404
rect 1465 1456 1517 1462
rect 1465 1398 1517 1404
rect 1781 1456 1833 1462
rect 1781 1398 1833 1404
rect 2097 1456 2149 1462
rect 2097 1398 2149 1404
rect 2413 1456 2465 1462
rect 2413 1398 2465 1404
rect 2729 1456 2781 1462
rect 2729 1398 2781 1404
rect 3045 1456 3097 1462
rect 3045 1398 3097 1404
rect 3361 1456 3413 1462
rect 3361 1398 3413 1404
rect 3677 1456 3729 1462
rect 3677 1398 3729 1404
rect 3993 1456 4045 1462
rect 3993 1398 4045 1404
rect 4309 1456 4361 1462
rect 4309 1398 4361 1404
rect 4625 1456 4677 1462
rect 4625 1398 4677 1404
rect 4941 1456 4993 1462
rect 4941 1398 4993 1404
rect 5257 1456 5309 1462
rect 5257 1398 5309 1404
rect 5573 1456 5625 1462
rect 5573 1398 5625 1404
rect 5889 1456 5941 1462
rect 5889 1398 5941 1404
rect 6205 1456 6257 1462
rect 6205 1398 6257 1404
rect 6521 1456 6573 1462
rect 6521 1398 6573 1404
rect 6837 1456 6889 1462
rect 6837 1398 6889 1404
rect 7153 1456 7205 1462
rect 7153 1398 7205 1404
rect 7469 1456 7521 1462
rect 7469 1398 7521 1404
rect 7785 1456 7837 1462
rect 7785 1398 7837 1404
rect 201 1356 253 1362
rect 201 1298 253 1304
rect 517 1356 569 1362
rect 517 1298 569 1304
rect 833 1356 885 1362
rect 833 1298 885 1304
rect 1149 1356 1201 1362
rect 1149 1298 1201 1304
rect 1465 1356 1517 1362
rect 1465 1298 1517 1304
rect 1781 1356 1833 1362
rect 1781 1298 1833 1304
rect 2097 1356 2149 1362
rect 2097 1298 2149 1304
rect 2413 1356 2465 1362
rect 2413 1298 2465 1304
rect 2729 1356 2781 1362
rect 2729 1298 2781 1304
rect 3045 1356 3097 1362
rect 3045 1298 3097 1304
rect 3361 1356 3413 1362
rect 3361 1298 3413 1304
rect 3677 1356 3729 1362
rect 3677 1298 3729 1304
rect 3993 1356 4045 1362
rect 3993 1298 4045 1304
rect 4309 1356 4361 1362
rect 4309 1298 4361 1304
rect 4625 1356 4677 1362
rect 4625 1298 4677 1304
rect 4941 1356 4993 1362
rect 4941 1298 4993 1304
rect 5257 1356 5309 1362
rect 5257 1298 5309 1304
rect 5573 1356 5625 1362
rect 5573 1298 5625 1304
rect 5889 1356 5941 1362
rect 5889 1298 5941 1304
rect 6205 1356 6257 1362
rect 6205 1298 6257 1304
rect 6521 1356 6573 1362
rect 6521 1298 6573 1304
rect 6837 1356 6889 1362
rect 6837 1298 6889 1304
rect 7153 1356 7205 1362
rect 7153 1298 7205 1304
rect 7469 1356 7521 1362
rect 7469 1298 7521 1304
rect 7785 1356 7837 1362
rect 7785 1298 7837 1304
rect 201 1256 253 1262
rect 201 1198 253 1204
rect 517 1256 569 1262
rect 517 1198 569 1204
rect 833 1256 885 1262
rect 833 1198 885 1204
rect 1149 1256 1201 1262
rect 1149 1198 1201 1204
rect 1465 1256 1517 1262
rect 1465 1198 1517 1204
rect 1781 1256 1833 1262
rect 1781 1198 1833 1204
rect 2097 1256 2149 1262
rect 2097 1198 2149 1204
rect 2413 1256 2465 1262
rect 2413 1198 2465 1204
rect 2729 1256 2781 1262
rect 2729 1198 2781 1204
rect 3045 1256 3097 1262
rect 3045 1198 3097 1204
rect 3361 1256 3413 1262
rect 3361 1198 3413 1204
rect 3677 1256 3729 1262
rect 3677 1198 3729 1204
rect 3993 1256 4045 1262
rect 3993 1198 4045 1204
rect 4309 1256 4361 1262
rect 4309 1198 4361 1204
rect 4625 1256 4677 1262
rect 4625 1198 4677 1204
rect 4941 1256 4993 1262
rect 4941 1198 4993 1204
rect 5257 1256 5309 1262
rect 5257 1198 5309 1204
rect 5573 1256 5625 1262
rect 5573 1198 5625 1204
rect 5889 1256 5941 1262
rect 5889 1198 5941 1204
rect 6205 1256 6257 1262
rect 6205 1198 6257 1204
rect 6521 1256 6573 1262
rect 6521 1198 6573 1204
rect 6837 1256 6889 1262
rect 6837 1198 6889 1204
rect 7153 1256 7205 1262
rect 7153 1198 7205 1204
rect 7469 1256 7521 1262
rect 7469 1198 7521 1204
rect 7785 1256 7837 1262
rect 7785 1198 7837 1204
rect 124 252 7778 298
rect 118 96 7920 196
rect 0 74 8372 96
rect 0 22 206 74
rect 258 22 2100 74
rect 2152 22 3993 74
rect 4045 22 5887 74
rect 5939 22 7780 74
rect 7832 22 8186 74
rect 8238 22 8372 74
rect 0 0 8372 22
<< via1 >>
rect 1663 10138 1715 10190
rect 2583 10138 2635 10190
rect 2683 10138 2735 10190
rect 4261 10138 4313 10190
rect 4361 10138 4413 10190
rect 2583 9431 2635 9483
rect 2683 9431 2735 9483
rect 4261 9431 4313 9483
rect 4361 9431 4413 9483
rect 2583 8301 2635 8353
rect 2683 8301 2735 8353
rect 4261 8301 4313 8353
rect 4361 8301 4413 8353
rect 8186 7867 8238 7919
rect 1663 7308 1715 7317
rect 1663 7274 1715 7308
rect 1663 7265 1715 7274
rect 2017 6464 2069 6516
rect 2209 6464 2261 6516
rect 2401 6464 2453 6516
rect 2593 6464 2645 6516
rect 2785 6464 2837 6516
rect 2977 6464 3029 6516
rect 3783 6464 3835 6516
rect 3975 6464 4027 6516
rect 4167 6464 4219 6516
rect 4359 6464 4411 6516
rect 4551 6464 4603 6516
rect 4743 6464 4795 6516
rect 1921 5904 1973 5956
rect 2113 5904 2165 5956
rect 2305 5904 2357 5956
rect 2497 5904 2549 5956
rect 2689 5904 2741 5956
rect 2881 5904 2933 5956
rect 3073 5904 3125 5956
rect 3687 5904 3739 5956
rect 3879 5904 3931 5956
rect 4071 5904 4123 5956
rect 4263 5904 4315 5956
rect 4455 5904 4507 5956
rect 4647 5904 4699 5956
rect 4839 5904 4891 5956
rect 1926 5327 1978 5379
rect 3068 5327 3120 5379
rect 3692 5327 3744 5379
rect 4834 5327 4886 5379
rect 359 3404 411 3456
rect 675 3404 727 3456
rect 991 3404 1043 3456
rect 1307 3404 1359 3456
rect 1623 3404 1675 3456
rect 1939 3404 1991 3456
rect 2255 3404 2307 3456
rect 2571 3404 2623 3456
rect 2887 3404 2939 3456
rect 3203 3404 3255 3456
rect 3519 3404 3571 3456
rect 3835 3404 3887 3456
rect 4151 3404 4203 3456
rect 4467 3404 4519 3456
rect 4783 3404 4835 3456
rect 5099 3404 5151 3456
rect 5415 3404 5467 3456
rect 5731 3404 5783 3456
rect 6047 3404 6099 3456
rect 6363 3404 6415 3456
rect 6679 3404 6731 3456
rect 6995 3404 7047 3456
rect 7311 3404 7363 3456
rect 7627 3404 7679 3456
rect 359 3304 411 3356
rect 675 3304 727 3356
rect 991 3304 1043 3356
rect 1307 3304 1359 3356
rect 1623 3304 1675 3356
rect 1939 3304 1991 3356
rect 2255 3304 2307 3356
rect 2571 3304 2623 3356
rect 2887 3304 2939 3356
rect 3203 3304 3255 3356
rect 3519 3304 3571 3356
rect 3835 3304 3887 3356
rect 4151 3304 4203 3356
rect 4467 3304 4519 3356
rect 4783 3304 4835 3356
rect 5099 3304 5151 3356
rect 5415 3304 5467 3356
rect 5731 3304 5783 3356
rect 6047 3304 6099 3356
rect 6363 3304 6415 3356
rect 6679 3304 6731 3356
rect 6995 3304 7047 3356
rect 7311 3304 7363 3356
rect 7627 3304 7679 3356
rect 359 3204 411 3256
rect 675 3204 727 3256
rect 991 3204 1043 3256
rect 1307 3204 1359 3256
rect 1623 3204 1675 3256
rect 1939 3204 1991 3256
rect 2255 3204 2307 3256
rect 2571 3204 2623 3256
rect 2887 3204 2939 3256
rect 3203 3204 3255 3256
rect 3519 3204 3571 3256
rect 3835 3204 3887 3256
rect 4151 3204 4203 3256
rect 4467 3204 4519 3256
rect 4783 3204 4835 3256
rect 5099 3204 5151 3256
rect 5415 3204 5467 3256
rect 5731 3204 5783 3256
rect 6047 3204 6099 3256
rect 6363 3204 6415 3256
rect 6679 3204 6731 3256
rect 6995 3204 7047 3256
rect 7311 3204 7363 3256
rect 7627 3204 7679 3256
rect 201 1404 253 1456
rect 517 1404 569 1456
rect 833 1404 885 1456
rect 1149 1404 1201 1456
rect 1465 1404 1517 1456
rect 1781 1404 1833 1456
rect 2097 1404 2149 1456
rect 2413 1404 2465 1456
rect 2729 1404 2781 1456
rect 3045 1404 3097 1456
rect 3361 1404 3413 1456
rect 3677 1404 3729 1456
rect 3993 1404 4045 1456
rect 4309 1404 4361 1456
rect 4625 1404 4677 1456
rect 4941 1404 4993 1456
rect 5257 1404 5309 1456
rect 5573 1404 5625 1456
rect 5889 1404 5941 1456
rect 6205 1404 6257 1456
rect 6521 1404 6573 1456
rect 6837 1404 6889 1456
rect 7153 1404 7205 1456
rect 7469 1404 7521 1456
rect 7785 1404 7837 1456
rect 201 1304 253 1356
rect 517 1304 569 1356
rect 833 1304 885 1356
rect 1149 1304 1201 1356
rect 1465 1304 1517 1356
rect 1781 1304 1833 1356
rect 2097 1304 2149 1356
rect 2413 1304 2465 1356
rect 2729 1304 2781 1356
rect 3045 1304 3097 1356
rect 3361 1304 3413 1356
rect 3677 1304 3729 1356
rect 3993 1304 4045 1356
rect 4309 1304 4361 1356
rect 4625 1304 4677 1356
rect 4941 1304 4993 1356
rect 5257 1304 5309 1356
rect 5573 1304 5625 1356
rect 5889 1304 5941 1356
rect 6205 1304 6257 1356
rect 6521 1304 6573 1356
rect 6837 1304 6889 1356
rect 7153 1304 7205 1356
rect 7469 1304 7521 1356
rect 7785 1304 7837 1356
rect 201 1204 253 1256
rect 517 1204 569 1256
rect 833 1204 885 1256
rect 1149 1204 1201 1256
rect 1465 1204 1517 1256
rect 1781 1204 1833 1256
rect 2097 1204 2149 1256
rect 2413 1204 2465 1256
rect 2729 1204 2781 1256
rect 3045 1204 3097 1256
rect 3361 1204 3413 1256
rect 3677 1204 3729 1256
rect 3993 1204 4045 1256
rect 4309 1204 4361 1256
rect 4625 1204 4677 1256
rect 4941 1204 4993 1256
rect 5257 1204 5309 1256
rect 5573 1204 5625 1256
rect 5889 1204 5941 1256
rect 6205 1204 6257 1256
rect 6521 1204 6573 1256
rect 6837 1204 6889 1256
rect 7153 1204 7205 1256
rect 7469 1204 7521 1256
rect 7785 1204 7837 1256
rect 206 22 258 74
rect 2100 22 2152 74
rect 3993 22 4045 74
rect 5887 22 5939 74
rect 7780 22 7832 74
rect 8186 22 8238 74
<< metal2 >>
rect 1657 10190 1721 10212
rect 1657 10138 1663 10190
rect 1715 10138 1721 10190
rect 1657 7317 1721 10138
rect 2559 10190 2759 10212
rect 2559 10138 2583 10190
rect 2635 10138 2683 10190
rect 2735 10138 2759 10190
rect 2559 9483 2759 10138
rect 2559 9431 2583 9483
rect 2635 9431 2683 9483
rect 2735 9431 2759 9483
rect 2559 9397 2759 9431
rect 4237 10190 4437 10212
rect 4237 10138 4261 10190
rect 4313 10138 4361 10190
rect 4413 10138 4437 10190
rect 4237 9483 4437 10138
rect 4237 9431 4261 9483
rect 4313 9431 4361 9483
rect 4413 9431 4437 9483
rect 4237 9397 4437 9431
rect 1657 7265 1663 7317
rect 1715 7265 1721 7317
rect 1657 7259 1721 7265
rect 2559 8353 2759 8387
rect 2559 8301 2583 8353
rect 2635 8301 2683 8353
rect 2735 8301 2759 8353
rect 2559 6570 2759 8301
rect 4237 8353 4437 8387
rect 4237 8301 4261 8353
rect 4313 8301 4361 8353
rect 4413 8301 4437 8353
rect 4237 6570 4437 8301
rect 8180 7919 8244 7925
rect 8180 7867 8186 7919
rect 8238 7867 8244 7919
rect 1920 6516 3126 6570
rect 1920 6464 2017 6516
rect 2069 6464 2209 6516
rect 2261 6464 2401 6516
rect 2453 6464 2593 6516
rect 2645 6464 2785 6516
rect 2837 6464 2977 6516
rect 3029 6464 3126 6516
rect 1920 6410 3126 6464
rect 3686 6516 4892 6570
rect 3686 6464 3783 6516
rect 3835 6464 3975 6516
rect 4027 6464 4167 6516
rect 4219 6464 4359 6516
rect 4411 6464 4551 6516
rect 4603 6464 4743 6516
rect 4795 6464 4892 6516
rect 3686 6410 4892 6464
rect 1920 5956 4892 6010
rect 1920 5904 1921 5956
rect 1973 5904 2113 5956
rect 2165 5904 2305 5956
rect 2357 5904 2497 5956
rect 2549 5904 2689 5956
rect 2741 5904 2881 5956
rect 2933 5904 3073 5956
rect 3125 5904 3687 5956
rect 3739 5904 3879 5956
rect 3931 5904 4071 5956
rect 4123 5904 4263 5956
rect 4315 5904 4455 5956
rect 4507 5904 4647 5956
rect 4699 5904 4839 5956
rect 4891 5904 4892 5956
rect 1920 5850 4892 5904
rect 1920 5379 1984 5850
rect 1920 5327 1926 5379
rect 1978 5327 1984 5379
rect 1920 5321 1984 5327
rect 3062 5379 3126 5850
rect 3062 5327 3068 5379
rect 3120 5327 3126 5379
rect 3062 5321 3126 5327
rect 3306 3530 3506 5850
rect 3686 5379 3750 5850
rect 3686 5327 3692 5379
rect 3744 5327 3750 5379
rect 3686 5321 3750 5327
rect 4828 5379 4892 5850
rect 4828 5327 4834 5379
rect 4886 5327 4892 5379
rect 4828 5321 4892 5327
rect 200 3456 7838 3530
rect 200 3404 359 3456
rect 411 3404 675 3456
rect 727 3404 991 3456
rect 1043 3404 1307 3456
rect 1359 3404 1623 3456
rect 1675 3404 1939 3456
rect 1991 3404 2255 3456
rect 2307 3404 2571 3456
rect 2623 3404 2887 3456
rect 2939 3404 3203 3456
rect 3255 3404 3519 3456
rect 3571 3404 3835 3456
rect 3887 3404 4151 3456
rect 4203 3404 4467 3456
rect 4519 3404 4783 3456
rect 4835 3404 5099 3456
rect 5151 3404 5415 3456
rect 5467 3404 5731 3456
rect 5783 3404 6047 3456
rect 6099 3404 6363 3456
rect 6415 3404 6679 3456
rect 6731 3404 6995 3456
rect 7047 3404 7311 3456
rect 7363 3404 7627 3456
rect 7679 3404 7838 3456
rect 200 3356 7838 3404
rect 200 3304 359 3356
rect 411 3304 675 3356
rect 727 3304 991 3356
rect 1043 3304 1307 3356
rect 1359 3304 1623 3356
rect 1675 3304 1939 3356
rect 1991 3304 2255 3356
rect 2307 3304 2571 3356
rect 2623 3304 2887 3356
rect 2939 3304 3203 3356
rect 3255 3304 3519 3356
rect 3571 3304 3835 3356
rect 3887 3304 4151 3356
rect 4203 3304 4467 3356
rect 4519 3304 4783 3356
rect 4835 3304 5099 3356
rect 5151 3304 5415 3356
rect 5467 3304 5731 3356
rect 5783 3304 6047 3356
rect 6099 3304 6363 3356
rect 6415 3304 6679 3356
rect 6731 3304 6995 3356
rect 7047 3304 7311 3356
rect 7363 3304 7627 3356
rect 7679 3304 7838 3356
rect 200 3256 7838 3304
rect 200 3204 359 3256
rect 411 3204 675 3256
rect 727 3204 991 3256
rect 1043 3204 1307 3256
rect 1359 3204 1623 3256
rect 1675 3204 1939 3256
rect 1991 3204 2255 3256
rect 2307 3204 2571 3256
rect 2623 3204 2887 3256
rect 2939 3204 3203 3256
rect 3255 3204 3519 3256
rect 3571 3204 3835 3256
rect 3887 3204 4151 3256
rect 4203 3204 4467 3256
rect 4519 3204 4783 3256
rect 4835 3204 5099 3256
rect 5151 3204 5415 3256
rect 5467 3204 5731 3256
rect 5783 3204 6047 3256
rect 6099 3204 6363 3256
rect 6415 3204 6679 3256
rect 6731 3204 6995 3256
rect 7047 3204 7311 3256
rect 7363 3204 7627 3256
rect 7679 3204 7838 3256
rect 200 3130 7838 3204
rect 200 1456 7838 1530
rect 200 1404 201 1456
rect 253 1404 517 1456
rect 569 1404 833 1456
rect 885 1404 1149 1456
rect 1201 1404 1465 1456
rect 1517 1404 1781 1456
rect 1833 1404 2097 1456
rect 2149 1404 2413 1456
rect 2465 1404 2729 1456
rect 2781 1404 3045 1456
rect 3097 1404 3361 1456
rect 3413 1404 3677 1456
rect 3729 1404 3993 1456
rect 4045 1404 4309 1456
rect 4361 1404 4625 1456
rect 4677 1404 4941 1456
rect 4993 1404 5257 1456
rect 5309 1404 5573 1456
rect 5625 1404 5889 1456
rect 5941 1404 6205 1456
rect 6257 1404 6521 1456
rect 6573 1404 6837 1456
rect 6889 1404 7153 1456
rect 7205 1404 7469 1456
rect 7521 1404 7785 1456
rect 7837 1404 7838 1456
rect 200 1356 7838 1404
rect 200 1304 201 1356
rect 253 1304 517 1356
rect 569 1304 833 1356
rect 885 1304 1149 1356
rect 1201 1304 1465 1356
rect 1517 1304 1781 1356
rect 1833 1304 2097 1356
rect 2149 1304 2413 1356
rect 2465 1304 2729 1356
rect 2781 1304 3045 1356
rect 3097 1304 3361 1356
rect 3413 1304 3677 1356
rect 3729 1304 3993 1356
rect 4045 1304 4309 1356
rect 4361 1304 4625 1356
rect 4677 1304 4941 1356
rect 4993 1304 5257 1356
rect 5309 1304 5573 1356
rect 5625 1304 5889 1356
rect 5941 1304 6205 1356
rect 6257 1304 6521 1356
rect 6573 1304 6837 1356
rect 6889 1304 7153 1356
rect 7205 1304 7469 1356
rect 7521 1304 7785 1356
rect 7837 1304 7838 1356
rect 200 1256 7838 1304
rect 200 1204 201 1256
rect 253 1204 517 1256
rect 569 1204 833 1256
rect 885 1204 1149 1256
rect 1201 1204 1465 1256
rect 1517 1204 1781 1256
rect 1833 1204 2097 1256
rect 2149 1204 2413 1256
rect 2465 1204 2729 1256
rect 2781 1204 3045 1256
rect 3097 1204 3361 1256
rect 3413 1204 3677 1256
rect 3729 1204 3993 1256
rect 4045 1204 4309 1256
rect 4361 1204 4625 1256
rect 4677 1204 4941 1256
rect 4993 1204 5257 1256
rect 5309 1204 5573 1256
rect 5625 1204 5889 1256
rect 5941 1204 6205 1256
rect 6257 1204 6521 1256
rect 6573 1204 6837 1256
rect 6889 1204 7153 1256
rect 7205 1204 7469 1256
rect 7521 1204 7785 1256
rect 7837 1204 7838 1256
rect 200 1130 7838 1204
rect 200 74 264 1130
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 2094 74 2158 1130
rect 2094 22 2100 74
rect 2152 22 2158 74
rect 2094 16 2158 22
rect 3987 74 4051 1130
rect 3987 22 3993 74
rect 4045 22 4051 74
rect 3987 16 4051 22
rect 5881 74 5945 1130
rect 5881 22 5887 74
rect 5939 22 5945 74
rect 5881 16 5945 22
rect 7774 74 7838 1130
rect 7774 22 7780 74
rect 7832 22 7838 74
rect 7774 16 7838 22
rect 8180 74 8244 7867
rect 8180 22 8186 74
rect 8238 22 8244 74
rect 8180 0 8244 22
use sky130_fd_pr__nfet_01v8_lvt_9NTKNU  M1
timestamp 1797409431
transform 1 0 2523 0 1 6210
box -743 -910 743 910
use sky130_fd_pr__nfet_01v8_lvt_9NTKNU  M2
timestamp 1797409431
transform 1 0 4289 0 1 6210
box -743 -910 743 910
use sky130_fd_pr__nfet_01v8_lvt_SM5ATE  M7
timestamp 1797409430
transform 1 0 4019 0 1 2330
box -3959 -2210 3959 2210
use sky130_fd_pr__res_high_po_5p73_BAVS2Y  R1
timestamp 1797409431
transform 1 0 2659 0 1 8892
box -739 -1052 739 1052
use sky130_fd_pr__res_high_po_5p73_BAVS2Y  R2
timestamp 1797409431
transform 1 0 4337 0 1 8892
box -739 -1052 739 1052
<< labels >>
rlabel metal1 0 0 8372 96 0 vss
port 7 nsew power bidirectional
rlabel metal1 0 10116 8372 10212 0 vdd
port 6 nsew power bidirectional
rlabel metal1 1844 5432 1890 6988 0 inp
port 1 nsew signal bidirectional
rlabel metal1 4922 5432 4968 6988 0 inn
port 2 nsew signal bidirectional
rlabel metal1 124 252 170 4408 0 vtb
port 3 nsew signal bidirectional
rlabel metal2 3686 6410 4892 6570 0 outp
port 4 nsew signal bidirectional
rlabel metal2 1920 6410 3126 6570 0 outn
port 5 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 8372 10212
<< end >>
