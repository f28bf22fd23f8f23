magic
tech sky130A
magscale 1 2
timestamp 1797922475
<< checkpaint >>
rect -2387 -1820 2387 1820
<< pwell >>
rect -1127 -560 1127 560
<< nmoslvt >>
rect -927 -350 -897 350
rect -831 -350 -801 350
rect -735 -350 -705 350
rect -639 -350 -609 350
rect -543 -350 -513 350
rect -447 -350 -417 350
rect -351 -350 -321 350
rect -255 -350 -225 350
rect -159 -350 -129 350
rect -63 -350 -33 350
rect 33 -350 63 350
rect 129 -350 159 350
rect 225 -350 255 350
rect 321 -350 351 350
rect 417 -350 447 350
rect 513 -350 543 350
rect 609 -350 639 350
rect 705 -350 735 350
rect 801 -350 831 350
rect 897 -350 927 350
<< ndiff >>
rect -989 338 -927 350
rect -989 -338 -977 338
rect -943 -338 -927 338
rect -989 -350 -927 -338
rect -897 338 -831 350
rect -897 -338 -881 338
rect -847 -338 -831 338
rect -897 -350 -831 -338
rect -801 338 -735 350
rect -801 -338 -785 338
rect -751 -338 -735 338
rect -801 -350 -735 -338
rect -705 338 -639 350
rect -705 -338 -689 338
rect -655 -338 -639 338
rect -705 -350 -639 -338
rect -609 338 -543 350
rect -609 -338 -593 338
rect -559 -338 -543 338
rect -609 -350 -543 -338
rect -513 338 -447 350
rect -513 -338 -497 338
rect -463 -338 -447 338
rect -513 -350 -447 -338
rect -417 338 -351 350
rect -417 -338 -401 338
rect -367 -338 -351 338
rect -417 -350 -351 -338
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
rect 351 338 417 350
rect 351 -338 367 338
rect 401 -338 417 338
rect 351 -350 417 -338
rect 447 338 513 350
rect 447 -338 463 338
rect 497 -338 513 338
rect 447 -350 513 -338
rect 543 338 609 350
rect 543 -338 559 338
rect 593 -338 609 338
rect 543 -350 609 -338
rect 639 338 705 350
rect 639 -338 655 338
rect 689 -338 705 338
rect 639 -350 705 -338
rect 735 338 801 350
rect 735 -338 751 338
rect 785 -338 801 338
rect 735 -350 801 -338
rect 831 338 897 350
rect 831 -338 847 338
rect 881 -338 897 338
rect 831 -350 897 -338
rect 927 338 989 350
rect 927 -338 943 338
rect 977 -338 989 338
rect 927 -350 989 -338
<< ndiffc >>
rect -977 -338 -943 338
rect -881 -338 -847 338
rect -785 -338 -751 338
rect -689 -338 -655 338
rect -593 -338 -559 338
rect -497 -338 -463 338
rect -401 -338 -367 338
rect -305 -338 -271 338
rect -209 -338 -175 338
rect -113 -338 -79 338
rect -17 -338 17 338
rect 79 -338 113 338
rect 175 -338 209 338
rect 271 -338 305 338
rect 367 -338 401 338
rect 463 -338 497 338
rect 559 -338 593 338
rect 655 -338 689 338
rect 751 -338 785 338
rect 847 -338 881 338
rect 943 -338 977 338
<< psubdiff >>
rect -1091 490 -995 524
rect 995 490 1091 524
rect -1091 428 -1057 490
rect 1057 428 1091 490
rect -1091 -490 -1057 -428
rect 1057 -490 1091 -428
rect -1091 -524 -995 -490
rect 995 -524 1091 -490
<< psubdiffcont >>
rect -995 490 995 524
rect -1091 -428 -1057 428
rect 1057 -428 1091 428
rect -995 -524 995 -490
<< poly >>
rect -849 422 -783 438
rect -849 388 -833 422
rect -799 388 -783 422
rect -927 350 -897 376
rect -849 372 -783 388
rect -657 422 -591 438
rect -657 388 -641 422
rect -607 388 -591 422
rect -831 350 -801 372
rect -735 350 -705 376
rect -657 372 -591 388
rect -465 422 -399 438
rect -465 388 -449 422
rect -415 388 -399 422
rect -639 350 -609 372
rect -543 350 -513 376
rect -465 372 -399 388
rect -273 422 -207 438
rect -273 388 -257 422
rect -223 388 -207 422
rect -447 350 -417 372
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
rect 495 422 561 438
rect 495 388 511 422
rect 545 388 561 422
rect 321 350 351 372
rect 417 350 447 376
rect 495 372 561 388
rect 687 422 753 438
rect 687 388 703 422
rect 737 388 753 422
rect 513 350 543 372
rect 609 350 639 376
rect 687 372 753 388
rect 879 422 945 438
rect 879 388 895 422
rect 929 388 945 422
rect 705 350 735 372
rect 801 350 831 376
rect 879 372 945 388
rect 897 350 927 372
rect -927 -372 -897 -350
rect -945 -388 -879 -372
rect -831 -376 -801 -350
rect -735 -372 -705 -350
rect -945 -422 -929 -388
rect -895 -422 -879 -388
rect -945 -438 -879 -422
rect -753 -388 -687 -372
rect -639 -376 -609 -350
rect -543 -372 -513 -350
rect -753 -422 -737 -388
rect -703 -422 -687 -388
rect -753 -438 -687 -422
rect -561 -388 -495 -372
rect -447 -376 -417 -350
rect -351 -372 -321 -350
rect -561 -422 -545 -388
rect -511 -422 -495 -388
rect -561 -438 -495 -422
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
rect 417 -372 447 -350
rect 207 -422 223 -388
rect 257 -422 273 -388
rect 207 -438 273 -422
rect 399 -388 465 -372
rect 513 -376 543 -350
rect 609 -372 639 -350
rect 399 -422 415 -388
rect 449 -422 465 -388
rect 399 -438 465 -422
rect 591 -388 657 -372
rect 705 -376 735 -350
rect 801 -372 831 -350
rect 591 -422 607 -388
rect 641 -422 657 -388
rect 591 -438 657 -422
rect 783 -388 849 -372
rect 897 -376 927 -350
rect 783 -422 799 -388
rect 833 -422 849 -388
rect 783 -438 849 -422
<< polycont >>
rect -833 388 -799 422
rect -641 388 -607 422
rect -449 388 -415 422
rect -257 388 -223 422
rect -65 388 -31 422
rect 127 388 161 422
rect 319 388 353 422
rect 511 388 545 422
rect 703 388 737 422
rect 895 388 929 422
rect -929 -422 -895 -388
rect -737 -422 -703 -388
rect -545 -422 -511 -388
rect -353 -422 -319 -388
rect -161 -422 -127 -388
rect 31 -422 65 -388
rect 223 -422 257 -388
rect 415 -422 449 -388
rect 607 -422 641 -388
rect 799 -422 833 -388
<< locali >>
rect -1091 490 -995 524
rect 995 490 1091 524
rect -1091 428 -1057 490
rect 1057 428 1091 490
rect -849 388 -833 422
rect -799 388 -783 422
rect -657 388 -641 422
rect -607 388 -591 422
rect -465 388 -449 422
rect -415 388 -399 422
rect -273 388 -257 422
rect -223 388 -207 422
rect -81 388 -65 422
rect -31 388 -15 422
rect 111 388 127 422
rect 161 388 177 422
rect 303 388 319 422
rect 353 388 369 422
rect 495 388 511 422
rect 545 388 561 422
rect 687 388 703 422
rect 737 388 753 422
rect 879 388 895 422
rect 929 388 945 422
rect -977 338 -943 354
rect -977 -354 -943 -338
rect -881 338 -847 354
rect -881 -354 -847 -338
rect -785 338 -751 354
rect -785 -354 -751 -338
rect -689 338 -655 354
rect -689 -354 -655 -338
rect -593 338 -559 354
rect -593 -354 -559 -338
rect -497 338 -463 354
rect -497 -354 -463 -338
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
rect 463 338 497 354
rect 463 -354 497 -338
rect 559 338 593 354
rect 559 -354 593 -338
rect 655 338 689 354
rect 655 -354 689 -338
rect 751 338 785 354
rect 751 -354 785 -338
rect 847 338 881 354
rect 847 -354 881 -338
rect 943 338 977 354
rect 943 -354 977 -338
rect -945 -422 -929 -388
rect -895 -422 -879 -388
rect -753 -422 -737 -388
rect -703 -422 -687 -388
rect -561 -422 -545 -388
rect -511 -422 -495 -388
rect -369 -422 -353 -388
rect -319 -422 -303 -388
rect -177 -422 -161 -388
rect -127 -422 -111 -388
rect 15 -422 31 -388
rect 65 -422 81 -388
rect 207 -422 223 -388
rect 257 -422 273 -388
rect 399 -422 415 -388
rect 449 -422 465 -388
rect 591 -422 607 -388
rect 641 -422 657 -388
rect 783 -422 799 -388
rect 833 -422 849 -388
rect -1091 -524 -1057 -428
rect 1057 -524 1091 -428
<< viali >>
rect -833 388 -799 422
rect -641 388 -607 422
rect -449 388 -415 422
rect -257 388 -223 422
rect -65 388 -31 422
rect 127 388 161 422
rect 319 388 353 422
rect 511 388 545 422
rect 703 388 737 422
rect 895 388 929 422
rect -977 -338 -943 338
rect -881 -338 -847 338
rect -785 -338 -751 338
rect -689 -338 -655 338
rect -593 -338 -559 338
rect -497 -338 -463 338
rect -401 -338 -367 338
rect -305 -338 -271 338
rect -209 -338 -175 338
rect -113 -338 -79 338
rect -17 -338 17 338
rect 79 -338 113 338
rect 175 -338 209 338
rect 271 -338 305 338
rect 367 -338 401 338
rect 463 -338 497 338
rect 559 -338 593 338
rect 655 -338 689 338
rect 751 -338 785 338
rect 847 -338 881 338
rect 943 -338 977 338
rect -929 -422 -895 -388
rect -737 -422 -703 -388
rect -545 -422 -511 -388
rect -353 -422 -319 -388
rect -161 -422 -127 -388
rect 31 -422 65 -388
rect 223 -422 257 -388
rect 415 -422 449 -388
rect 607 -422 641 -388
rect 799 -422 833 -388
rect -1057 -524 -995 -490
rect -995 -524 995 -490
rect 995 -524 1057 -490
<< metal1 >>
rect -845 422 -787 428
rect -845 388 -833 422
rect -799 388 -787 422
rect -845 382 -787 388
rect -653 422 -595 428
rect -653 388 -641 422
rect -607 388 -595 422
rect -653 382 -595 388
rect -461 422 -403 428
rect -461 388 -449 422
rect -415 388 -403 422
rect -461 382 -403 388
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
rect 499 422 557 428
rect 499 388 511 422
rect 545 388 557 422
rect 499 382 557 388
rect 691 422 749 428
rect 691 388 703 422
rect 737 388 749 422
rect 691 382 749 388
rect 883 422 941 428
rect 883 388 895 422
rect 929 388 941 422
rect 883 382 941 388
rect -983 338 -937 350
rect -983 -338 -977 338
rect -943 -338 -937 338
rect -983 -350 -937 -338
rect -887 338 -841 350
rect -887 -338 -881 338
rect -847 -338 -841 338
rect -887 -350 -841 -338
rect -791 338 -745 350
rect -791 -338 -785 338
rect -751 -338 -745 338
rect -791 -350 -745 -338
rect -695 338 -649 350
rect -695 -338 -689 338
rect -655 -338 -649 338
rect -695 -350 -649 -338
rect -599 338 -553 350
rect -599 -338 -593 338
rect -559 -338 -553 338
rect -599 -350 -553 -338
rect -503 338 -457 350
rect -503 -338 -497 338
rect -463 -338 -457 338
rect -503 -350 -457 -338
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
rect 457 338 503 350
rect 457 -338 463 338
rect 497 -338 503 338
rect 457 -350 503 -338
rect 553 338 599 350
rect 553 -338 559 338
rect 593 -338 599 338
rect 553 -350 599 -338
rect 649 338 695 350
rect 649 -338 655 338
rect 689 -338 695 338
rect 649 -350 695 -338
rect 745 338 791 350
rect 745 -338 751 338
rect 785 -338 791 338
rect 745 -350 791 -338
rect 841 338 887 350
rect 841 -338 847 338
rect 881 -338 887 338
rect 841 -350 887 -338
rect 937 338 983 350
rect 937 -338 943 338
rect 977 -338 983 338
rect 937 -350 983 -338
rect -941 -388 -883 -382
rect -941 -422 -929 -388
rect -895 -422 -883 -388
rect -941 -428 -883 -422
rect -749 -388 -691 -382
rect -749 -422 -737 -388
rect -703 -422 -691 -388
rect -749 -428 -691 -422
rect -557 -388 -499 -382
rect -557 -422 -545 -388
rect -511 -422 -499 -388
rect -557 -428 -499 -422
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
rect 403 -388 461 -382
rect 403 -422 415 -388
rect 449 -422 461 -388
rect 403 -428 461 -422
rect 595 -388 653 -382
rect 595 -422 607 -388
rect 641 -422 653 -388
rect 595 -428 653 -422
rect 787 -388 845 -382
rect 787 -422 799 -388
rect 833 -422 845 -388
rect 787 -428 845 -422
rect -1069 -490 1069 -484
rect -1069 -524 -1057 -490
rect 1057 -524 1069 -490
rect -1069 -530 1069 -524
<< properties >>
string FIXED_BBOX -1074 -507 1074 507
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 3.5 l 0.15 m 1 nf 20 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
