magic
tech sky130A
magscale 1 2
timestamp 1797410308
<< checkpaint >>
rect -1811 -1820 1811 1820
<< pwell >>
rect -551 -560 551 560
<< nmoslvt >>
rect -351 -350 -321 350
rect -255 -350 -225 350
rect -159 -350 -129 350
rect -63 -350 -33 350
rect 33 -350 63 350
rect 129 -350 159 350
rect 225 -350 255 350
rect 321 -350 351 350
<< ndiff >>
rect -413 338 -351 350
rect -413 -338 -401 338
rect -367 -338 -351 338
rect -413 -350 -351 -338
rect -321 338 -255 350
rect -321 -338 -305 338
rect -271 -338 -255 338
rect -321 -350 -255 -338
rect -225 338 -159 350
rect -225 -338 -209 338
rect -175 -338 -159 338
rect -225 -350 -159 -338
rect -129 338 -63 350
rect -129 -338 -113 338
rect -79 -338 -63 338
rect -129 -350 -63 -338
rect -33 338 33 350
rect -33 -338 -17 338
rect 17 -338 33 338
rect -33 -350 33 -338
rect 63 338 129 350
rect 63 -338 79 338
rect 113 -338 129 338
rect 63 -350 129 -338
rect 159 338 225 350
rect 159 -338 175 338
rect 209 -338 225 338
rect 159 -350 225 -338
rect 255 338 321 350
rect 255 -338 271 338
rect 305 -338 321 338
rect 255 -350 321 -338
rect 351 338 413 350
rect 351 -338 367 338
rect 401 -338 413 338
rect 351 -350 413 -338
<< ndiffc >>
rect -401 -338 -367 338
rect -305 -338 -271 338
rect -209 -338 -175 338
rect -113 -338 -79 338
rect -17 -338 17 338
rect 79 -338 113 338
rect 175 -338 209 338
rect 271 -338 305 338
rect 367 -338 401 338
<< psubdiff >>
rect -515 490 -419 524
rect 419 490 515 524
rect -515 428 -481 490
rect 481 428 515 490
rect -515 -490 -481 -428
rect 481 -490 515 -428
rect -515 -524 -419 -490
rect 419 -524 515 -490
<< psubdiffcont >>
rect -419 490 419 524
rect -515 -428 -481 428
rect 481 -428 515 428
rect -419 -524 419 -490
<< poly >>
rect -273 422 -207 438
rect -273 388 -257 422
rect -223 388 -207 422
rect -351 350 -321 376
rect -273 372 -207 388
rect -81 422 -15 438
rect -81 388 -65 422
rect -31 388 -15 422
rect -255 350 -225 372
rect -159 350 -129 376
rect -81 372 -15 388
rect 111 422 177 438
rect 111 388 127 422
rect 161 388 177 422
rect -63 350 -33 372
rect 33 350 63 376
rect 111 372 177 388
rect 303 422 369 438
rect 303 388 319 422
rect 353 388 369 422
rect 129 350 159 372
rect 225 350 255 376
rect 303 372 369 388
rect 321 350 351 372
rect -351 -372 -321 -350
rect -369 -388 -303 -372
rect -255 -376 -225 -350
rect -159 -372 -129 -350
rect -369 -422 -353 -388
rect -319 -422 -303 -388
rect -369 -438 -303 -422
rect -177 -388 -111 -372
rect -63 -376 -33 -350
rect 33 -372 63 -350
rect -177 -422 -161 -388
rect -127 -422 -111 -388
rect -177 -438 -111 -422
rect 15 -388 81 -372
rect 129 -376 159 -350
rect 225 -372 255 -350
rect 15 -422 31 -388
rect 65 -422 81 -388
rect 15 -438 81 -422
rect 207 -388 273 -372
rect 321 -376 351 -350
rect 207 -422 223 -388
rect 257 -422 273 -388
rect 207 -438 273 -422
<< polycont >>
rect -257 388 -223 422
rect -65 388 -31 422
rect 127 388 161 422
rect 319 388 353 422
rect -353 -422 -319 -388
rect -161 -422 -127 -388
rect 31 -422 65 -388
rect 223 -422 257 -388
<< locali >>
rect -515 490 -419 524
rect 419 490 515 524
rect -515 428 -481 490
rect 481 428 515 490
rect -273 388 -257 422
rect -223 388 -207 422
rect -81 388 -65 422
rect -31 388 -15 422
rect 111 388 127 422
rect 161 388 177 422
rect 303 388 319 422
rect 353 388 369 422
rect -401 338 -367 354
rect -401 -354 -367 -338
rect -305 338 -271 354
rect -305 -354 -271 -338
rect -209 338 -175 354
rect -209 -354 -175 -338
rect -113 338 -79 354
rect -113 -354 -79 -338
rect -17 338 17 354
rect -17 -354 17 -338
rect 79 338 113 354
rect 79 -354 113 -338
rect 175 338 209 354
rect 175 -354 209 -338
rect 271 338 305 354
rect 271 -354 305 -338
rect 367 338 401 354
rect 367 -354 401 -338
rect -369 -422 -353 -388
rect -319 -422 -303 -388
rect -177 -422 -161 -388
rect -127 -422 -111 -388
rect 15 -422 31 -388
rect 65 -422 81 -388
rect 207 -422 223 -388
rect 257 -422 273 -388
rect -515 -524 -481 -428
rect 481 -524 515 -428
<< viali >>
rect -257 388 -223 422
rect -65 388 -31 422
rect 127 388 161 422
rect 319 388 353 422
rect -401 -338 -367 338
rect -305 -338 -271 338
rect -209 -338 -175 338
rect -113 -338 -79 338
rect -17 -338 17 338
rect 79 -338 113 338
rect 175 -338 209 338
rect 271 -338 305 338
rect 367 -338 401 338
rect -353 -422 -319 -388
rect -161 -422 -127 -388
rect 31 -422 65 -388
rect 223 -422 257 -388
rect -481 -524 -419 -490
rect -419 -524 419 -490
rect 419 -524 481 -490
<< metal1 >>
rect -269 422 -211 428
rect -269 388 -257 422
rect -223 388 -211 422
rect -269 382 -211 388
rect -77 422 -19 428
rect -77 388 -65 422
rect -31 388 -19 422
rect -77 382 -19 388
rect 115 422 173 428
rect 115 388 127 422
rect 161 388 173 422
rect 115 382 173 388
rect 307 422 365 428
rect 307 388 319 422
rect 353 388 365 422
rect 307 382 365 388
rect -407 338 -361 350
rect -407 -338 -401 338
rect -367 -338 -361 338
rect -407 -350 -361 -338
rect -311 338 -265 350
rect -311 -338 -305 338
rect -271 -338 -265 338
rect -311 -350 -265 -338
rect -215 338 -169 350
rect -215 -338 -209 338
rect -175 -338 -169 338
rect -215 -350 -169 -338
rect -119 338 -73 350
rect -119 -338 -113 338
rect -79 -338 -73 338
rect -119 -350 -73 -338
rect -23 338 23 350
rect -23 -338 -17 338
rect 17 -338 23 338
rect -23 -350 23 -338
rect 73 338 119 350
rect 73 -338 79 338
rect 113 -338 119 338
rect 73 -350 119 -338
rect 169 338 215 350
rect 169 -338 175 338
rect 209 -338 215 338
rect 169 -350 215 -338
rect 265 338 311 350
rect 265 -338 271 338
rect 305 -338 311 338
rect 265 -350 311 -338
rect 361 338 407 350
rect 361 -338 367 338
rect 401 -338 407 338
rect 361 -350 407 -338
rect -365 -388 -307 -382
rect -365 -422 -353 -388
rect -319 -422 -307 -388
rect -365 -428 -307 -422
rect -173 -388 -115 -382
rect -173 -422 -161 -388
rect -127 -422 -115 -388
rect -173 -428 -115 -422
rect 19 -388 77 -382
rect 19 -422 31 -388
rect 65 -422 77 -388
rect 19 -428 77 -422
rect 211 -388 269 -382
rect 211 -422 223 -388
rect 257 -422 269 -388
rect 211 -428 269 -422
rect -493 -490 493 -484
rect -493 -524 -481 -490
rect 481 -524 493 -490
rect -493 -530 493 -524
<< properties >>
string FIXED_BBOX -498 -507 498 507
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 3.5 l 0.15 m 1 nf 8 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
