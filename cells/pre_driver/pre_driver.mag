magic
tech sky130A
magscale 1 2
timestamp 1797922476
<< checkpaint >>
rect -1260 9868 8528 12484
rect 397 9165 6336 9868
rect 397 8694 8400 9165
rect 206 5800 8400 8694
rect -1200 3470 8400 5800
rect -4667 1356 8400 3470
rect -4667 -1260 8528 1356
rect -4667 -3470 4667 -1260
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
<< poly >>
rect 1962 6982 3084 6998
rect 1962 6948 1978 6982
rect 2012 6948 2074 6982
rect 2108 6948 2170 6982
rect 2204 6948 2266 6982
rect 2300 6948 2362 6982
rect 2396 6948 2458 6982
rect 2492 6948 2554 6982
rect 2588 6948 2650 6982
rect 2684 6948 2746 6982
rect 2780 6948 2842 6982
rect 2876 6948 2938 6982
rect 2972 6948 3034 6982
rect 3068 6948 3084 6982
rect 1962 6932 3084 6948
rect 3728 6982 4850 6998
rect 3728 6948 3744 6982
rect 3778 6948 3840 6982
rect 3874 6948 3936 6982
rect 3970 6948 4032 6982
rect 4066 6948 4128 6982
rect 4162 6948 4224 6982
rect 4258 6948 4320 6982
rect 4354 6948 4416 6982
rect 4450 6948 4512 6982
rect 4546 6948 4608 6982
rect 4642 6948 4704 6982
rect 4738 6948 4800 6982
rect 4834 6948 4850 6982
rect 3728 6932 4850 6948
rect 1962 5472 3084 5488
rect 1962 5438 1978 5472
rect 2012 5438 2074 5472
rect 2108 5438 2170 5472
rect 2204 5438 2266 5472
rect 2300 5438 2362 5472
rect 2396 5438 2458 5472
rect 2492 5438 2554 5472
rect 2588 5438 2650 5472
rect 2684 5438 2746 5472
rect 2780 5438 2842 5472
rect 2876 5438 2938 5472
rect 2972 5438 3034 5472
rect 3068 5438 3084 5472
rect 1962 5422 3084 5438
rect 3728 5472 4850 5488
rect 3728 5438 3744 5472
rect 3778 5438 3840 5472
rect 3874 5438 3936 5472
rect 3970 5438 4032 5472
rect 4066 5438 4128 5472
rect 4162 5438 4224 5472
rect 4258 5438 4320 5472
rect 4354 5438 4416 5472
rect 4450 5438 4512 5472
rect 4546 5438 4608 5472
rect 4642 5438 4704 5472
rect 4738 5438 4800 5472
rect 4834 5438 4850 5472
rect 3728 5422 4850 5438
<< polycont >>
rect 1978 6948 2012 6982
rect 2074 6948 2108 6982
rect 2170 6948 2204 6982
rect 2266 6948 2300 6982
rect 2362 6948 2396 6982
rect 2458 6948 2492 6982
rect 2554 6948 2588 6982
rect 2650 6948 2684 6982
rect 2746 6948 2780 6982
rect 2842 6948 2876 6982
rect 2938 6948 2972 6982
rect 3034 6948 3068 6982
rect 3744 6948 3778 6982
rect 3840 6948 3874 6982
rect 3936 6948 3970 6982
rect 4032 6948 4066 6982
rect 4128 6948 4162 6982
rect 4224 6948 4258 6982
rect 4320 6948 4354 6982
rect 4416 6948 4450 6982
rect 4512 6948 4546 6982
rect 4608 6948 4642 6982
rect 4704 6948 4738 6982
rect 4800 6948 4834 6982
rect 1978 5438 2012 5472
rect 2074 5438 2108 5472
rect 2170 5438 2204 5472
rect 2266 5438 2300 5472
rect 2362 5438 2396 5472
rect 2458 5438 2492 5472
rect 2554 5438 2588 5472
rect 2650 5438 2684 5472
rect 2746 5438 2780 5472
rect 2842 5438 2876 5472
rect 2938 5438 2972 5472
rect 3034 5438 3068 5472
rect 3744 5438 3778 5472
rect 3840 5438 3874 5472
rect 3936 5438 3970 5472
rect 4032 5438 4066 5472
rect 4128 5438 4162 5472
rect 4224 5438 4258 5472
rect 4320 5438 4354 5472
rect 4416 5438 4450 5472
rect 4512 5438 4546 5472
rect 4608 5438 4642 5472
rect 4704 5438 4738 5472
rect 4800 5438 4834 5472
<< locali >>
rect 1569 7308 5243 7331
rect 1569 5112 1592 7308
rect 1626 7251 5186 7274
rect 1626 5169 1649 7251
rect 1962 6948 1978 6982
rect 2012 6948 2074 6982
rect 2108 6948 2170 6982
rect 2204 6948 2266 6982
rect 2300 6948 2362 6982
rect 2396 6948 2458 6982
rect 2492 6948 2554 6982
rect 2588 6948 2650 6982
rect 2684 6948 2746 6982
rect 2780 6948 2842 6982
rect 2876 6948 2938 6982
rect 2972 6948 3034 6982
rect 3068 6948 3084 6982
rect 3728 6948 3744 6982
rect 3778 6948 3840 6982
rect 3874 6948 3936 6982
rect 3970 6948 4032 6982
rect 4066 6948 4128 6982
rect 4162 6948 4224 6982
rect 4258 6948 4320 6982
rect 4354 6948 4416 6982
rect 4450 6948 4512 6982
rect 4546 6948 4608 6982
rect 4642 6948 4704 6982
rect 4738 6948 4800 6982
rect 4834 6948 4850 6982
rect 1962 5438 1978 5472
rect 2012 5438 2074 5472
rect 2108 5438 2170 5472
rect 2204 5438 2266 5472
rect 2300 5438 2362 5472
rect 2396 5438 2458 5472
rect 2492 5438 2554 5472
rect 2588 5438 2650 5472
rect 2684 5438 2746 5472
rect 2780 5438 2842 5472
rect 2876 5438 2938 5472
rect 2972 5438 3034 5472
rect 3068 5438 3084 5472
rect 3728 5438 3744 5472
rect 3778 5438 3840 5472
rect 3874 5438 3936 5472
rect 3970 5438 4032 5472
rect 4066 5438 4128 5472
rect 4162 5438 4224 5472
rect 4258 5438 4320 5472
rect 4354 5438 4416 5472
rect 4450 5438 4512 5472
rect 4546 5438 4608 5472
rect 4642 5438 4704 5472
rect 4738 5438 4800 5472
rect 4834 5438 4850 5472
rect 5163 5169 5186 7251
rect 1626 5146 5186 5169
rect 5220 5112 5243 7308
rect 1569 5089 5243 5112
<< viali >>
rect 1592 7274 5220 7308
rect 1592 5146 1626 7274
rect 1978 6948 2012 6982
rect 2074 6948 2108 6982
rect 2170 6948 2204 6982
rect 2266 6948 2300 6982
rect 2362 6948 2396 6982
rect 2458 6948 2492 6982
rect 2554 6948 2588 6982
rect 2650 6948 2684 6982
rect 2746 6948 2780 6982
rect 2842 6948 2876 6982
rect 2938 6948 2972 6982
rect 3034 6948 3068 6982
rect 3744 6948 3778 6982
rect 3840 6948 3874 6982
rect 3936 6948 3970 6982
rect 4032 6948 4066 6982
rect 4128 6948 4162 6982
rect 4224 6948 4258 6982
rect 4320 6948 4354 6982
rect 4416 6948 4450 6982
rect 4512 6948 4546 6982
rect 4608 6948 4642 6982
rect 4704 6948 4738 6982
rect 4800 6948 4834 6982
rect 1978 5438 2012 5472
rect 2074 5438 2108 5472
rect 2170 5438 2204 5472
rect 2266 5438 2300 5472
rect 2362 5438 2396 5472
rect 2458 5438 2492 5472
rect 2554 5438 2588 5472
rect 2650 5438 2684 5472
rect 2746 5438 2780 5472
rect 2842 5438 2876 5472
rect 2938 5438 2972 5472
rect 3034 5438 3068 5472
rect 3744 5438 3778 5472
rect 3840 5438 3874 5472
rect 3936 5438 3970 5472
rect 4032 5438 4066 5472
rect 4128 5438 4162 5472
rect 4224 5438 4258 5472
rect 4320 5438 4354 5472
rect 4416 5438 4450 5472
rect 4512 5438 4546 5472
rect 4608 5438 4642 5472
rect 4704 5438 4738 5472
rect 4800 5438 4834 5472
rect 5186 5146 5220 7274
rect 1592 5112 5220 5146
<< metal1 >>
rect 0 11202 7268 11224
rect 0 11150 1663 11202
rect 1715 11150 2583 11202
rect 2635 11150 2683 11202
rect 2735 11150 4261 11202
rect 4313 11150 4361 11202
rect 4413 11150 7268 11202
rect 0 11128 7268 11150
rect 2583 10523 2635 10529
rect 2583 10465 2635 10471
rect 2683 10523 2735 10529
rect 2683 10465 2735 10471
rect 4261 10523 4313 10529
rect 4261 10465 4313 10471
rect 4361 10523 4413 10529
rect 4361 10465 4413 10471
rect 2583 8333 2635 8339
rect 2583 8275 2635 8281
rect 2683 8333 2735 8339
rect 2683 8275 2735 8281
rect 4261 8333 4313 8339
rect 4261 8275 4313 8281
rect 4361 8333 4413 8339
rect 4361 8275 4413 8281
rect 7082 7899 7134 7905
rect 1978 7850 7082 7896
rect 7134 7850 7140 7896
rect 7082 7841 7134 7847
rect 1569 7317 5243 7331
rect 1569 7308 1663 7317
rect 1715 7308 5243 7317
rect 1569 5112 1592 7308
rect 1626 7265 1663 7274
rect 1715 7265 5186 7274
rect 1626 7251 5186 7265
rect 1626 5169 1649 7251
rect 1844 6982 3080 6988
rect 1844 6948 1978 6982
rect 2012 6948 2074 6982
rect 2108 6948 2170 6982
rect 2204 6948 2266 6982
rect 2300 6948 2362 6982
rect 2396 6948 2458 6982
rect 2492 6948 2554 6982
rect 2588 6948 2650 6982
rect 2684 6948 2746 6982
rect 2780 6948 2842 6982
rect 2876 6948 2938 6982
rect 2972 6948 3034 6982
rect 3068 6948 3080 6982
rect 1844 6942 3080 6948
rect 3732 6982 4968 6988
rect 3732 6948 3744 6982
rect 3778 6948 3840 6982
rect 3874 6948 3936 6982
rect 3970 6948 4032 6982
rect 4066 6948 4128 6982
rect 4162 6948 4224 6982
rect 4258 6948 4320 6982
rect 4354 6948 4416 6982
rect 4450 6948 4512 6982
rect 4546 6948 4608 6982
rect 4642 6948 4704 6982
rect 4738 6948 4800 6982
rect 4834 6948 4968 6982
rect 3732 6942 4968 6948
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
rect 1844 5472 3080 5478
rect 1844 5438 1978 5472
rect 2012 5438 2074 5472
rect 2108 5438 2170 5472
rect 2204 5438 2266 5472
rect 2300 5438 2362 5472
rect 2396 5438 2458 5472
rect 2492 5438 2554 5472
rect 2588 5438 2650 5472
rect 2684 5438 2746 5472
rect 2780 5438 2842 5472
rect 2876 5438 2938 5472
rect 2972 5438 3034 5472
rect 3068 5438 3080 5472
rect 1844 5432 3080 5438
rect 3732 5472 4968 5478
rect 3732 5438 3744 5472
rect 3778 5438 3840 5472
rect 3874 5438 3936 5472
rect 3970 5438 4032 5472
rect 4066 5438 4128 5472
rect 4162 5438 4224 5472
rect 4258 5438 4320 5472
rect 4354 5438 4416 5472
rect 4450 5438 4512 5472
rect 4546 5438 4608 5472
rect 4642 5438 4704 5472
rect 4738 5438 4800 5472
rect 4834 5438 4968 5472
rect 3732 5432 4968 5438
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
rect 124 4362 6682 4408
rect 124 298 170 4362
rect 309 3456 361 3462
rect 309 3398 361 3404
rect 525 3456 577 3462
rect 525 3398 577 3404
rect 741 3456 793 3462
rect 741 3398 793 3404
rect 957 3456 1009 3462
rect 957 3398 1009 3404
rect 1173 3456 1225 3462
rect 1173 3398 1225 3404
rect 1389 3456 1441 3462
rect 1389 3398 1441 3404
rect 1605 3456 1657 3462
rect 1605 3398 1657 3404
rect 1821 3456 1873 3462
rect 1821 3398 1873 3404
rect 2037 3456 2089 3462
rect 2037 3398 2089 3404
rect 2253 3456 2305 3462
rect 2253 3398 2305 3404
rect 2469 3456 2521 3462
rect 2469 3398 2521 3404
rect 2685 3456 2737 3462
rect 2685 3398 2737 3404
rect 2901 3456 2953 3462
rect 2901 3398 2953 3404
rect 3117 3456 3169 3462
rect 3117 3398 3169 3404
rect 3333 3456 3385 3462
rect 3333 3398 3385 3404
rect 3549 3456 3601 3462
rect 3549 3398 3601 3404
rect 3765 3456 3817 3462
rect 3765 3398 3817 3404
rect 3981 3456 4033 3462
rect 3981 3398 4033 3404
rect 4197 3456 4249 3462
rect 4197 3398 4249 3404
rect 4413 3456 4465 3462
rect 4413 3398 4465 3404
rect 4629 3456 4681 3462
rect 4629 3398 4681 3404
rect 4845 3456 4897 3462
rect 4845 3398 4897 3404
rect 5061 3456 5113 3462
rect 5061 3398 5113 3404
rect 5277 3456 5329 3462
rect 5277 3398 5329 3404
rect 5493 3456 5545 3462
rect 5493 3398 5545 3404
rect 5709 3456 5761 3462
rect 5709 3398 5761 3404
rect 5925 3456 5977 3462
rect 5925 3398 5977 3404
rect 6141 3456 6193 3462
rect 6141 3398 6193 3404
rect 6357 3456 6409 3462
rect 6357 3398 6409 3404
rect 6573 3456 6625 3462
rect 6573 3398 6625 3404
rect 309 3356 361 3362
rect 309 3298 361 3304
rect 525 3356 577 3362
rect 525 3298 577 3304
rect 741 3356 793 3362
rect 741 3298 793 3304
rect 957 3356 1009 3362
rect 957 3298 1009 3304
rect 1173 3356 1225 3362
rect 1173 3298 1225 3304
rect 1389 3356 1441 3362
rect 1389 3298 1441 3304
rect 1605 3356 1657 3362
rect 1605 3298 1657 3304
rect 1821 3356 1873 3362
rect 1821 3298 1873 3304
rect 2037 3356 2089 3362
rect 2037 3298 2089 3304
rect 2253 3356 2305 3362
rect 2253 3298 2305 3304
rect 2469 3356 2521 3362
rect 2469 3298 2521 3304
rect 2685 3356 2737 3362
rect 2685 3298 2737 3304
rect 2901 3356 2953 3362
rect 2901 3298 2953 3304
rect 3117 3356 3169 3362
rect 3117 3298 3169 3304
rect 3333 3356 3385 3362
rect 3333 3298 3385 3304
rect 3549 3356 3601 3362
rect 3549 3298 3601 3304
rect 3765 3356 3817 3362
rect 3765 3298 3817 3304
rect 3981 3356 4033 3362
rect 3981 3298 4033 3304
rect 4197 3356 4249 3362
rect 4197 3298 4249 3304
rect 4413 3356 4465 3362
rect 4413 3298 4465 3304
rect 4629 3356 4681 3362
rect 4629 3298 4681 3304
rect 4845 3356 4897 3362
rect 4845 3298 4897 3304
rect 5061 3356 5113 3362
rect 5061 3298 5113 3304
rect 5277 3356 5329 3362
rect 5277 3298 5329 3304
rect 5493 3356 5545 3362
rect 5493 3298 5545 3304
rect 5709 3356 5761 3362
rect 5709 3298 5761 3304
rect 5925 3356 5977 3362
rect 5925 3298 5977 3304
rect 6141 3356 6193 3362
rect 6141 3298 6193 3304
rect 6357 3356 6409 3362
rect 6357 3298 6409 3304
rect 6573 3356 6625 3362
rect 6573 3298 6625 3304
rect 309 3256 361 3262
rect 309 3198 361 3204
rect 525 3256 577 3262
rect 525 3198 577 3204
rect 741 3256 793 3262
rect 741 3198 793 3204
rect 957 3256 1009 3262
rect 957 3198 1009 3204
rect 1173 3256 1225 3262
rect 1173 3198 1225 3204
rect 1389 3256 1441 3262
rect 1389 3198 1441 3204
rect 1605 3256 1657 3262
rect 1605 3198 1657 3204
rect 1821 3256 1873 3262
rect 1821 3198 1873 3204
rect 2037 3256 2089 3262
rect 2037 3198 2089 3204
rect 2253 3256 2305 3262
rect 2253 3198 2305 3204
rect 2469 3256 2521 3262
rect 2469 3198 2521 3204
rect 2685 3256 2737 3262
rect 2685 3198 2737 3204
rect 2901 3256 2953 3262
rect 2901 3198 2953 3204
rect 3117 3256 3169 3262
rect 3117 3198 3169 3204
rect 3333 3256 3385 3262
rect 3333 3198 3385 3204
rect 3549 3256 3601 3262
rect 3549 3198 3601 3204
rect 3765 3256 3817 3262
rect 3765 3198 3817 3204
rect 3981 3256 4033 3262
rect 3981 3198 4033 3204
rect 4197 3256 4249 3262
rect 4197 3198 4249 3204
rect 4413 3256 4465 3262
rect 4413 3198 4465 3204
rect 4629 3256 4681 3262
rect 4629 3198 4681 3204
rect 4845 3256 4897 3262
rect 4845 3198 4897 3204
rect 5061 3256 5113 3262
rect 5061 3198 5113 3204
rect 5277 3256 5329 3262
rect 5277 3198 5329 3204
rect 5493 3256 5545 3262
rect 5493 3198 5545 3204
rect 5709 3256 5761 3262
rect 5709 3198 5761 3204
rect 5925 3256 5977 3262
rect 5925 3198 5977 3204
rect 6141 3256 6193 3262
rect 6141 3198 6193 3204
rect 6357 3256 6409 3262
rect 6357 3198 6409 3204
rect 6573 3256 6625 3262
rect 6573 3198 6625 3204
rect 201 1456 253 1462
rect 201 1398 253 1404
rect 417 1456 469 1462
rect 417 1398 469 1404
rect 633 1456 685 1462
rect 633 1398 685 1404
rect 849 1456 901 1462
rect 849 1398 901 1404
rect 1065 1456 1117 1462
rect 1065 1398 1117 1404
rect 1281 1456 1333 1462
rect 1281 1398 1333 1404
rect 1497 1456 1549 1462
rect 1497 1398 1549 1404
rect 1713 1456 1765 1462
rect 1713 1398 1765 1404
rect 1929 1456 1981 1462
rect 1929 1398 1981 1404
rect 2145 1456 2197 1462
rect 2145 1398 2197 1404
rect 2361 1456 2413 1462
rect 2361 1398 2413 1404
rect 2577 1456 2629 1462
rect 2577 1398 2629 1404
rect 2793 1456 2845 1462
rect 2793 1398 2845 1404
rect 3009 1456 3061 1462
rect 3009 1398 3061 1404
rect 3225 1456 3277 1462
rect 3225 1398 3277 1404
rect 3441 1456 3493 1462
rect 3441 1398 3493 1404
rect 3657 1456 3709 1462
rect 3657 1398 3709 1404
rect 3873 1456 3925 1462
rect 3873 1398 3925 1404
rect 4089 1456 4141 1462
rect 4089 1398 4141 1404
rect 4305 1456 4357 1462
rect 4305 1398 4357 1404
rect 4521 1456 4573 1462
rect 4521 1398 4573 1404
rect 4737 1456 4789 1462
rect 4737 1398 4789 1404
rect 4953 1456 5005 1462
rect 4953 1398 5005 1404
rect 5169 1456 5221 1462
rect 5169 1398 5221 1404
rect 5385 1456 5437 1462
rect 5385 1398 5437 1404
rect 5601 1456 5653 1462
rect 5601 1398 5653 1404
rect 5817 1456 5869 1462
rect 5817 1398 5869 1404
rect 6033 1456 6085 1462
rect 6033 1398 6085 1404
rect 6249 1456 6301 1462
rect 6249 1398 6301 1404
rect 6465 1456 6517 1462
rect 6465 1398 6517 1404
rect 6681 1456 6733 1462
rect 6681 1398 6733 1404
rect 201 1356 253 1362
rect 201 1298 253 1304
rect 417 1356 469 1362
rect 417 1298 469 1304
rect 633 1356 685 1362
rect 633 1298 685 1304
rect 849 1356 901 1362
rect 849 1298 901 1304
rect 1065 1356 1117 1362
rect 1065 1298 1117 1304
rect 1281 1356 1333 1362
rect 1281 1298 1333 1304
rect 1497 1356 1549 1362
rect 1497 1298 1549 1304
rect 1713 1356 1765 1362
rect 1713 1298 1765 1304
rect 1929 1356 1981 1362
rect 1929 1298 1981 1304
rect 2145 1356 2197 1362
rect 2145 1298 2197 1304
rect 2361 1356 2413 1362
rect 2361 1298 2413 1304
rect 2577 1356 2629 1362
rect 2577 1298 2629 1304
rect 2793 1356 2845 1362
rect 2793 1298 2845 1304
rect 3009 1356 3061 1362
rect 3009 1298 3061 1304
rect 3225 1356 3277 1362
rect 3225 1298 3277 1304
rect 3441 1356 3493 1362
rect 3441 1298 3493 1304
rect 3657 1356 3709 1362
rect 3657 1298 3709 1304
rect 3873 1356 3925 1362
rect 3873 1298 3925 1304
rect 4089 1356 4141 1362
rect 4089 1298 4141 1304
rect 4305 1356 4357 1362
rect 4305 1298 4357 1304
rect 4521 1356 4573 1362
rect 4521 1298 4573 1304
rect 4737 1356 4789 1362
rect 4737 1298 4789 1304
rect 4953 1356 5005 1362
rect 4953 1298 5005 1304
rect 5169 1356 5221 1362
rect 5169 1298 5221 1304
rect 5385 1356 5437 1362
rect 5385 1298 5437 1304
rect 5601 1356 5653 1362
rect 5601 1298 5653 1304
rect 5817 1356 5869 1362
rect 5817 1298 5869 1304
rect 6033 1356 6085 1362
rect 6033 1298 6085 1304
rect 6249 1356 6301 1362
rect 6249 1298 6301 1304
rect 6465 1356 6517 1362
rect 6465 1298 6517 1304
rect 6681 1356 6733 1362
rect 6681 1298 6733 1304
rect 201 1256 253 1262
rect 201 1198 253 1204
rect 417 1256 469 1262
rect 417 1198 469 1204
rect 633 1256 685 1262
rect 633 1198 685 1204
rect 849 1256 901 1262
rect 849 1198 901 1204
rect 1065 1256 1117 1262
rect 1065 1198 1117 1204
rect 1281 1256 1333 1262
rect 1281 1198 1333 1204
rect 1497 1256 1549 1262
rect 1497 1198 1549 1204
rect 1713 1256 1765 1262
rect 1713 1198 1765 1204
rect 1929 1256 1981 1262
rect 1929 1198 1981 1204
rect 2145 1256 2197 1262
rect 2145 1198 2197 1204
rect 2361 1256 2413 1262
rect 2361 1198 2413 1204
rect 2577 1256 2629 1262
rect 2577 1198 2629 1204
rect 2793 1256 2845 1262
rect 2793 1198 2845 1204
rect 3009 1256 3061 1262
rect 3009 1198 3061 1204
rect 3225 1256 3277 1262
rect 3225 1198 3277 1204
rect 3441 1256 3493 1262
rect 3441 1198 3493 1204
rect 3657 1256 3709 1262
rect 3657 1198 3709 1204
rect 3873 1256 3925 1262
rect 3873 1198 3925 1204
rect 4089 1256 4141 1262
rect 4089 1198 4141 1204
rect 4305 1256 4357 1262
rect 4305 1198 4357 1204
rect 4521 1256 4573 1262
rect 4521 1198 4573 1204
rect 4737 1256 4789 1262
rect 4737 1198 4789 1204
rect 4953 1256 5005 1262
rect 4953 1198 5005 1204
rect 5169 1256 5221 1262
rect 5169 1198 5221 1204
rect 5385 1256 5437 1262
rect 5385 1198 5437 1204
rect 5601 1256 5653 1262
rect 5601 1198 5653 1204
rect 5817 1256 5869 1262
rect 5817 1198 5869 1204
rect 6033 1256 6085 1262
rect 6033 1198 6085 1204
rect 6249 1256 6301 1262
rect 6249 1198 6301 1204
rect 6465 1256 6517 1262
rect 6465 1198 6517 1204
rect 6681 1256 6733 1262
rect 6681 1198 6733 1204
rect 124 252 6574 298
rect 118 96 6816 196
rect 0 74 7268 96
rect 0 22 206 74
rect 258 22 1824 74
rect 1876 22 3441 74
rect 3493 22 5059 74
rect 5111 22 6676 74
rect 6728 22 7082 74
rect 7134 22 7268 74
rect 0 0 7268 22
<< via1 >>
rect 1663 11150 1715 11202
rect 2583 11150 2635 11202
rect 2683 11150 2735 11202
rect 4261 11150 4313 11202
rect 4361 11150 4413 11202
rect 2583 10471 2635 10523
rect 2683 10471 2735 10523
rect 4261 10471 4313 10523
rect 4361 10471 4413 10523
rect 2583 8281 2635 8333
rect 2683 8281 2735 8333
rect 4261 8281 4313 8333
rect 4361 8281 4413 8333
rect 7082 7847 7134 7899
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
rect 309 3404 361 3456
rect 525 3404 577 3456
rect 741 3404 793 3456
rect 957 3404 1009 3456
rect 1173 3404 1225 3456
rect 1389 3404 1441 3456
rect 1605 3404 1657 3456
rect 1821 3404 1873 3456
rect 2037 3404 2089 3456
rect 2253 3404 2305 3456
rect 2469 3404 2521 3456
rect 2685 3404 2737 3456
rect 2901 3404 2953 3456
rect 3117 3404 3169 3456
rect 3333 3404 3385 3456
rect 3549 3404 3601 3456
rect 3765 3404 3817 3456
rect 3981 3404 4033 3456
rect 4197 3404 4249 3456
rect 4413 3404 4465 3456
rect 4629 3404 4681 3456
rect 4845 3404 4897 3456
rect 5061 3404 5113 3456
rect 5277 3404 5329 3456
rect 5493 3404 5545 3456
rect 5709 3404 5761 3456
rect 5925 3404 5977 3456
rect 6141 3404 6193 3456
rect 6357 3404 6409 3456
rect 6573 3404 6625 3456
rect 309 3304 361 3356
rect 525 3304 577 3356
rect 741 3304 793 3356
rect 957 3304 1009 3356
rect 1173 3304 1225 3356
rect 1389 3304 1441 3356
rect 1605 3304 1657 3356
rect 1821 3304 1873 3356
rect 2037 3304 2089 3356
rect 2253 3304 2305 3356
rect 2469 3304 2521 3356
rect 2685 3304 2737 3356
rect 2901 3304 2953 3356
rect 3117 3304 3169 3356
rect 3333 3304 3385 3356
rect 3549 3304 3601 3356
rect 3765 3304 3817 3356
rect 3981 3304 4033 3356
rect 4197 3304 4249 3356
rect 4413 3304 4465 3356
rect 4629 3304 4681 3356
rect 4845 3304 4897 3356
rect 5061 3304 5113 3356
rect 5277 3304 5329 3356
rect 5493 3304 5545 3356
rect 5709 3304 5761 3356
rect 5925 3304 5977 3356
rect 6141 3304 6193 3356
rect 6357 3304 6409 3356
rect 6573 3304 6625 3356
rect 309 3204 361 3256
rect 525 3204 577 3256
rect 741 3204 793 3256
rect 957 3204 1009 3256
rect 1173 3204 1225 3256
rect 1389 3204 1441 3256
rect 1605 3204 1657 3256
rect 1821 3204 1873 3256
rect 2037 3204 2089 3256
rect 2253 3204 2305 3256
rect 2469 3204 2521 3256
rect 2685 3204 2737 3256
rect 2901 3204 2953 3256
rect 3117 3204 3169 3256
rect 3333 3204 3385 3256
rect 3549 3204 3601 3256
rect 3765 3204 3817 3256
rect 3981 3204 4033 3256
rect 4197 3204 4249 3256
rect 4413 3204 4465 3256
rect 4629 3204 4681 3256
rect 4845 3204 4897 3256
rect 5061 3204 5113 3256
rect 5277 3204 5329 3256
rect 5493 3204 5545 3256
rect 5709 3204 5761 3256
rect 5925 3204 5977 3256
rect 6141 3204 6193 3256
rect 6357 3204 6409 3256
rect 6573 3204 6625 3256
rect 201 1404 253 1456
rect 417 1404 469 1456
rect 633 1404 685 1456
rect 849 1404 901 1456
rect 1065 1404 1117 1456
rect 1281 1404 1333 1456
rect 1497 1404 1549 1456
rect 1713 1404 1765 1456
rect 1929 1404 1981 1456
rect 2145 1404 2197 1456
rect 2361 1404 2413 1456
rect 2577 1404 2629 1456
rect 2793 1404 2845 1456
rect 3009 1404 3061 1456
rect 3225 1404 3277 1456
rect 3441 1404 3493 1456
rect 3657 1404 3709 1456
rect 3873 1404 3925 1456
rect 4089 1404 4141 1456
rect 4305 1404 4357 1456
rect 4521 1404 4573 1456
rect 4737 1404 4789 1456
rect 4953 1404 5005 1456
rect 5169 1404 5221 1456
rect 5385 1404 5437 1456
rect 5601 1404 5653 1456
rect 5817 1404 5869 1456
rect 6033 1404 6085 1456
rect 6249 1404 6301 1456
rect 6465 1404 6517 1456
rect 6681 1404 6733 1456
rect 201 1304 253 1356
rect 417 1304 469 1356
rect 633 1304 685 1356
rect 849 1304 901 1356
rect 1065 1304 1117 1356
rect 1281 1304 1333 1356
rect 1497 1304 1549 1356
rect 1713 1304 1765 1356
rect 1929 1304 1981 1356
rect 2145 1304 2197 1356
rect 2361 1304 2413 1356
rect 2577 1304 2629 1356
rect 2793 1304 2845 1356
rect 3009 1304 3061 1356
rect 3225 1304 3277 1356
rect 3441 1304 3493 1356
rect 3657 1304 3709 1356
rect 3873 1304 3925 1356
rect 4089 1304 4141 1356
rect 4305 1304 4357 1356
rect 4521 1304 4573 1356
rect 4737 1304 4789 1356
rect 4953 1304 5005 1356
rect 5169 1304 5221 1356
rect 5385 1304 5437 1356
rect 5601 1304 5653 1356
rect 5817 1304 5869 1356
rect 6033 1304 6085 1356
rect 6249 1304 6301 1356
rect 6465 1304 6517 1356
rect 6681 1304 6733 1356
rect 201 1204 253 1256
rect 417 1204 469 1256
rect 633 1204 685 1256
rect 849 1204 901 1256
rect 1065 1204 1117 1256
rect 1281 1204 1333 1256
rect 1497 1204 1549 1256
rect 1713 1204 1765 1256
rect 1929 1204 1981 1256
rect 2145 1204 2197 1256
rect 2361 1204 2413 1256
rect 2577 1204 2629 1256
rect 2793 1204 2845 1256
rect 3009 1204 3061 1256
rect 3225 1204 3277 1256
rect 3441 1204 3493 1256
rect 3657 1204 3709 1256
rect 3873 1204 3925 1256
rect 4089 1204 4141 1256
rect 4305 1204 4357 1256
rect 4521 1204 4573 1256
rect 4737 1204 4789 1256
rect 4953 1204 5005 1256
rect 5169 1204 5221 1256
rect 5385 1204 5437 1256
rect 5601 1204 5653 1256
rect 5817 1204 5869 1256
rect 6033 1204 6085 1256
rect 6249 1204 6301 1256
rect 6465 1204 6517 1256
rect 6681 1204 6733 1256
rect 206 22 258 74
rect 1824 22 1876 74
rect 3441 22 3493 74
rect 5059 22 5111 74
rect 6676 22 6728 74
rect 7082 22 7134 74
<< metal2 >>
rect 1657 11202 1721 11224
rect 1657 11150 1663 11202
rect 1715 11150 1721 11202
rect 1657 7317 1721 11150
rect 2559 11202 2759 11224
rect 2559 11150 2583 11202
rect 2635 11150 2683 11202
rect 2735 11150 2759 11202
rect 2559 10523 2759 11150
rect 2559 10471 2583 10523
rect 2635 10471 2683 10523
rect 2735 10471 2759 10523
rect 2559 10437 2759 10471
rect 4237 11202 4437 11224
rect 4237 11150 4261 11202
rect 4313 11150 4361 11202
rect 4413 11150 4437 11202
rect 4237 10523 4437 11150
rect 4237 10471 4261 10523
rect 4313 10471 4361 10523
rect 4413 10471 4437 10523
rect 4237 10437 4437 10471
rect 1657 7265 1663 7317
rect 1715 7265 1721 7317
rect 1657 7259 1721 7265
rect 2559 8333 2759 8367
rect 2559 8281 2583 8333
rect 2635 8281 2683 8333
rect 2735 8281 2759 8333
rect 2559 6570 2759 8281
rect 4237 8333 4437 8367
rect 4237 8281 4261 8333
rect 4313 8281 4361 8333
rect 4413 8281 4437 8333
rect 4237 6570 4437 8281
rect 7076 7899 7140 7905
rect 7076 7847 7082 7899
rect 7134 7847 7140 7899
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
rect 200 3456 6734 3530
rect 200 3404 309 3456
rect 361 3404 525 3456
rect 577 3404 741 3456
rect 793 3404 957 3456
rect 1009 3404 1173 3456
rect 1225 3404 1389 3456
rect 1441 3404 1605 3456
rect 1657 3404 1821 3456
rect 1873 3404 2037 3456
rect 2089 3404 2253 3456
rect 2305 3404 2469 3456
rect 2521 3404 2685 3456
rect 2737 3404 2901 3456
rect 2953 3404 3117 3456
rect 3169 3404 3333 3456
rect 3385 3404 3549 3456
rect 3601 3404 3765 3456
rect 3817 3404 3981 3456
rect 4033 3404 4197 3456
rect 4249 3404 4413 3456
rect 4465 3404 4629 3456
rect 4681 3404 4845 3456
rect 4897 3404 5061 3456
rect 5113 3404 5277 3456
rect 5329 3404 5493 3456
rect 5545 3404 5709 3456
rect 5761 3404 5925 3456
rect 5977 3404 6141 3456
rect 6193 3404 6357 3456
rect 6409 3404 6573 3456
rect 6625 3404 6734 3456
rect 200 3356 6734 3404
rect 200 3304 309 3356
rect 361 3304 525 3356
rect 577 3304 741 3356
rect 793 3304 957 3356
rect 1009 3304 1173 3356
rect 1225 3304 1389 3356
rect 1441 3304 1605 3356
rect 1657 3304 1821 3356
rect 1873 3304 2037 3356
rect 2089 3304 2253 3356
rect 2305 3304 2469 3356
rect 2521 3304 2685 3356
rect 2737 3304 2901 3356
rect 2953 3304 3117 3356
rect 3169 3304 3333 3356
rect 3385 3304 3549 3356
rect 3601 3304 3765 3356
rect 3817 3304 3981 3356
rect 4033 3304 4197 3356
rect 4249 3304 4413 3356
rect 4465 3304 4629 3356
rect 4681 3304 4845 3356
rect 4897 3304 5061 3356
rect 5113 3304 5277 3356
rect 5329 3304 5493 3356
rect 5545 3304 5709 3356
rect 5761 3304 5925 3356
rect 5977 3304 6141 3356
rect 6193 3304 6357 3356
rect 6409 3304 6573 3356
rect 6625 3304 6734 3356
rect 200 3256 6734 3304
rect 200 3204 309 3256
rect 361 3204 525 3256
rect 577 3204 741 3256
rect 793 3204 957 3256
rect 1009 3204 1173 3256
rect 1225 3204 1389 3256
rect 1441 3204 1605 3256
rect 1657 3204 1821 3256
rect 1873 3204 2037 3256
rect 2089 3204 2253 3256
rect 2305 3204 2469 3256
rect 2521 3204 2685 3256
rect 2737 3204 2901 3256
rect 2953 3204 3117 3256
rect 3169 3204 3333 3256
rect 3385 3204 3549 3256
rect 3601 3204 3765 3256
rect 3817 3204 3981 3256
rect 4033 3204 4197 3256
rect 4249 3204 4413 3256
rect 4465 3204 4629 3256
rect 4681 3204 4845 3256
rect 4897 3204 5061 3256
rect 5113 3204 5277 3256
rect 5329 3204 5493 3256
rect 5545 3204 5709 3256
rect 5761 3204 5925 3256
rect 5977 3204 6141 3256
rect 6193 3204 6357 3256
rect 6409 3204 6573 3256
rect 6625 3204 6734 3256
rect 200 3130 6734 3204
rect 200 1456 6734 1530
rect 200 1404 201 1456
rect 253 1404 417 1456
rect 469 1404 633 1456
rect 685 1404 849 1456
rect 901 1404 1065 1456
rect 1117 1404 1281 1456
rect 1333 1404 1497 1456
rect 1549 1404 1713 1456
rect 1765 1404 1929 1456
rect 1981 1404 2145 1456
rect 2197 1404 2361 1456
rect 2413 1404 2577 1456
rect 2629 1404 2793 1456
rect 2845 1404 3009 1456
rect 3061 1404 3225 1456
rect 3277 1404 3441 1456
rect 3493 1404 3657 1456
rect 3709 1404 3873 1456
rect 3925 1404 4089 1456
rect 4141 1404 4305 1456
rect 4357 1404 4521 1456
rect 4573 1404 4737 1456
rect 4789 1404 4953 1456
rect 5005 1404 5169 1456
rect 5221 1404 5385 1456
rect 5437 1404 5601 1456
rect 5653 1404 5817 1456
rect 5869 1404 6033 1456
rect 6085 1404 6249 1456
rect 6301 1404 6465 1456
rect 6517 1404 6681 1456
rect 6733 1404 6734 1456
rect 200 1356 6734 1404
rect 200 1304 201 1356
rect 253 1304 417 1356
rect 469 1304 633 1356
rect 685 1304 849 1356
rect 901 1304 1065 1356
rect 1117 1304 1281 1356
rect 1333 1304 1497 1356
rect 1549 1304 1713 1356
rect 1765 1304 1929 1356
rect 1981 1304 2145 1356
rect 2197 1304 2361 1356
rect 2413 1304 2577 1356
rect 2629 1304 2793 1356
rect 2845 1304 3009 1356
rect 3061 1304 3225 1356
rect 3277 1304 3441 1356
rect 3493 1304 3657 1356
rect 3709 1304 3873 1356
rect 3925 1304 4089 1356
rect 4141 1304 4305 1356
rect 4357 1304 4521 1356
rect 4573 1304 4737 1356
rect 4789 1304 4953 1356
rect 5005 1304 5169 1356
rect 5221 1304 5385 1356
rect 5437 1304 5601 1356
rect 5653 1304 5817 1356
rect 5869 1304 6033 1356
rect 6085 1304 6249 1356
rect 6301 1304 6465 1356
rect 6517 1304 6681 1356
rect 6733 1304 6734 1356
rect 200 1256 6734 1304
rect 200 1204 201 1256
rect 253 1204 417 1256
rect 469 1204 633 1256
rect 685 1204 849 1256
rect 901 1204 1065 1256
rect 1117 1204 1281 1256
rect 1333 1204 1497 1256
rect 1549 1204 1713 1256
rect 1765 1204 1929 1256
rect 1981 1204 2145 1256
rect 2197 1204 2361 1256
rect 2413 1204 2577 1256
rect 2629 1204 2793 1256
rect 2845 1204 3009 1256
rect 3061 1204 3225 1256
rect 3277 1204 3441 1256
rect 3493 1204 3657 1256
rect 3709 1204 3873 1256
rect 3925 1204 4089 1256
rect 4141 1204 4305 1256
rect 4357 1204 4521 1256
rect 4573 1204 4737 1256
rect 4789 1204 4953 1256
rect 5005 1204 5169 1256
rect 5221 1204 5385 1256
rect 5437 1204 5601 1256
rect 5653 1204 5817 1256
rect 5869 1204 6033 1256
rect 6085 1204 6249 1256
rect 6301 1204 6465 1256
rect 6517 1204 6681 1256
rect 6733 1204 6734 1256
rect 200 1130 6734 1204
rect 200 74 264 1130
rect 200 22 206 74
rect 258 22 264 74
rect 200 16 264 22
rect 1818 74 1882 1130
rect 1818 22 1824 74
rect 1876 22 1882 74
rect 1818 16 1882 22
rect 3435 74 3499 1130
rect 3435 22 3441 74
rect 3493 22 3499 74
rect 3435 16 3499 22
rect 5053 74 5117 1130
rect 5053 22 5059 74
rect 5111 22 5117 74
rect 5053 16 5117 22
rect 6670 74 6734 1130
rect 6670 22 6676 74
rect 6728 22 6734 74
rect 6670 16 6734 22
rect 7076 74 7140 7847
rect 7076 22 7082 74
rect 7134 22 7140 74
rect 7076 0 7140 22
use sky130_fd_pr__nfet_01v8_lvt_9NTKNU  M1
timestamp 1797922476
transform 1 0 2523 0 1 6210
box -743 -910 743 910
use sky130_fd_pr__nfet_01v8_lvt_9NTKNU  M2
timestamp 1797922476
transform 1 0 4289 0 1 6210
box -743 -910 743 910
use sky130_fd_pr__nfet_01v8_lvt_7MNQ9C  M7
timestamp 1797922476
transform 1 0 3467 0 1 2330
box -3407 -2210 3407 2210
use sky130_fd_pr__res_high_po_5p73_8EBKP3  R1
timestamp 1797922476
transform 1 0 2659 0 1 9402
box -739 -1582 739 1582
use sky130_fd_pr__res_high_po_5p73_8EBKP3  R2
timestamp 1797922476
transform 1 0 4337 0 1 9402
box -739 -1582 739 1582
<< labels >>
rlabel metal1 0 0 7268 96 0 vss
port 7 nsew power bidirectional
rlabel metal1 0 11128 7268 11224 0 vdd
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
string FIXED_BBOX 0 0 7268 11224
<< end >>
