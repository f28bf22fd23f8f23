magic
tech sky130A
magscale 1 2
timestamp 1797922476
<< checkpaint >>
rect -2003 -2170 2003 2170
<< pwell >>
rect -743 -910 743 910
<< nmoslvt >>
rect -543 -700 -513 700
rect -447 -700 -417 700
rect -351 -700 -321 700
rect -255 -700 -225 700
rect -159 -700 -129 700
rect -63 -700 -33 700
rect 33 -700 63 700
rect 129 -700 159 700
rect 225 -700 255 700
rect 321 -700 351 700
rect 417 -700 447 700
rect 513 -700 543 700
<< ndiff >>
rect -605 688 -543 700
rect -605 -688 -593 688
rect -559 -688 -543 688
rect -605 -700 -543 -688
rect -513 688 -447 700
rect -513 -688 -497 688
rect -463 -688 -447 688
rect -513 -700 -447 -688
rect -417 688 -351 700
rect -417 -688 -401 688
rect -367 -688 -351 688
rect -417 -700 -351 -688
rect -321 688 -255 700
rect -321 -688 -305 688
rect -271 -688 -255 688
rect -321 -700 -255 -688
rect -225 688 -159 700
rect -225 -688 -209 688
rect -175 -688 -159 688
rect -225 -700 -159 -688
rect -129 688 -63 700
rect -129 -688 -113 688
rect -79 -688 -63 688
rect -129 -700 -63 -688
rect -33 688 33 700
rect -33 -688 -17 688
rect 17 -688 33 688
rect -33 -700 33 -688
rect 63 688 129 700
rect 63 -688 79 688
rect 113 -688 129 688
rect 63 -700 129 -688
rect 159 688 225 700
rect 159 -688 175 688
rect 209 -688 225 688
rect 159 -700 225 -688
rect 255 688 321 700
rect 255 -688 271 688
rect 305 -688 321 688
rect 255 -700 321 -688
rect 351 688 417 700
rect 351 -688 367 688
rect 401 -688 417 688
rect 351 -700 417 -688
rect 447 688 513 700
rect 447 -688 463 688
rect 497 -688 513 688
rect 447 -700 513 -688
rect 543 688 605 700
rect 543 -688 559 688
rect 593 -688 605 688
rect 543 -700 605 -688
<< ndiffc >>
rect -593 -688 -559 688
rect -497 -688 -463 688
rect -401 -688 -367 688
rect -305 -688 -271 688
rect -209 -688 -175 688
rect -113 -688 -79 688
rect -17 -688 17 688
rect 79 -688 113 688
rect 175 -688 209 688
rect 271 -688 305 688
rect 367 -688 401 688
rect 463 -688 497 688
rect 559 -688 593 688
<< psubdiff >>
rect -707 840 -611 874
rect 611 840 707 874
rect -707 778 -673 840
rect 673 778 707 840
rect -707 -840 -673 -778
rect 673 -840 707 -778
rect -707 -874 -611 -840
rect 611 -874 707 -840
<< psubdiffcont >>
rect -611 840 611 874
rect -707 -778 -673 778
rect 673 -778 707 778
rect -611 -874 611 -840
<< poly >>
rect -465 772 -399 788
rect -465 738 -449 772
rect -415 738 -399 772
rect -543 700 -513 726
rect -465 722 -399 738
rect -273 772 -207 788
rect -273 738 -257 772
rect -223 738 -207 772
rect -447 700 -417 722
rect -351 700 -321 726
rect -273 722 -207 738
rect -81 772 -15 788
rect -81 738 -65 772
rect -31 738 -15 772
rect -255 700 -225 722
rect -159 700 -129 726
rect -81 722 -15 738
rect 111 772 177 788
rect 111 738 127 772
rect 161 738 177 772
rect -63 700 -33 722
rect 33 700 63 726
rect 111 722 177 738
rect 303 772 369 788
rect 303 738 319 772
rect 353 738 369 772
rect 129 700 159 722
rect 225 700 255 726
rect 303 722 369 738
rect 495 772 561 788
rect 495 738 511 772
rect 545 738 561 772
rect 321 700 351 722
rect 417 700 447 726
rect 495 722 561 738
rect 513 700 543 722
rect -543 -722 -513 -700
rect -561 -738 -495 -722
rect -447 -726 -417 -700
rect -351 -722 -321 -700
rect -561 -772 -545 -738
rect -511 -772 -495 -738
rect -561 -788 -495 -772
rect -369 -738 -303 -722
rect -255 -726 -225 -700
rect -159 -722 -129 -700
rect -369 -772 -353 -738
rect -319 -772 -303 -738
rect -369 -788 -303 -772
rect -177 -738 -111 -722
rect -63 -726 -33 -700
rect 33 -722 63 -700
rect -177 -772 -161 -738
rect -127 -772 -111 -738
rect -177 -788 -111 -772
rect 15 -738 81 -722
rect 129 -726 159 -700
rect 225 -722 255 -700
rect 15 -772 31 -738
rect 65 -772 81 -738
rect 15 -788 81 -772
rect 207 -738 273 -722
rect 321 -726 351 -700
rect 417 -722 447 -700
rect 207 -772 223 -738
rect 257 -772 273 -738
rect 207 -788 273 -772
rect 399 -738 465 -722
rect 513 -726 543 -700
rect 399 -772 415 -738
rect 449 -772 465 -738
rect 399 -788 465 -772
<< polycont >>
rect -449 738 -415 772
rect -257 738 -223 772
rect -65 738 -31 772
rect 127 738 161 772
rect 319 738 353 772
rect 511 738 545 772
rect -545 -772 -511 -738
rect -353 -772 -319 -738
rect -161 -772 -127 -738
rect 31 -772 65 -738
rect 223 -772 257 -738
rect 415 -772 449 -738
<< locali >>
rect -707 840 -611 874
rect 611 840 707 874
rect -707 778 -673 840
rect 673 778 707 840
rect -465 738 -449 772
rect -415 738 -399 772
rect -273 738 -257 772
rect -223 738 -207 772
rect -81 738 -65 772
rect -31 738 -15 772
rect 111 738 127 772
rect 161 738 177 772
rect 303 738 319 772
rect 353 738 369 772
rect 495 738 511 772
rect 545 738 561 772
rect -593 688 -559 704
rect -593 -704 -559 -688
rect -497 688 -463 704
rect -497 -704 -463 -688
rect -401 688 -367 704
rect -401 -704 -367 -688
rect -305 688 -271 704
rect -305 -704 -271 -688
rect -209 688 -175 704
rect -209 -704 -175 -688
rect -113 688 -79 704
rect -113 -704 -79 -688
rect -17 688 17 704
rect -17 -704 17 -688
rect 79 688 113 704
rect 79 -704 113 -688
rect 175 688 209 704
rect 175 -704 209 -688
rect 271 688 305 704
rect 271 -704 305 -688
rect 367 688 401 704
rect 367 -704 401 -688
rect 463 688 497 704
rect 463 -704 497 -688
rect 559 688 593 704
rect 559 -704 593 -688
rect -561 -772 -545 -738
rect -511 -772 -495 -738
rect -369 -772 -353 -738
rect -319 -772 -303 -738
rect -177 -772 -161 -738
rect -127 -772 -111 -738
rect 15 -772 31 -738
rect 65 -772 81 -738
rect 207 -772 223 -738
rect 257 -772 273 -738
rect 399 -772 415 -738
rect 449 -772 465 -738
rect -707 -874 -673 -778
rect 673 -874 707 -778
<< viali >>
rect -449 738 -415 772
rect -257 738 -223 772
rect -65 738 -31 772
rect 127 738 161 772
rect 319 738 353 772
rect 511 738 545 772
rect -593 -688 -559 688
rect -497 -688 -463 688
rect -401 -688 -367 688
rect -305 -688 -271 688
rect -209 -688 -175 688
rect -113 -688 -79 688
rect -17 -688 17 688
rect 79 -688 113 688
rect 175 -688 209 688
rect 271 -688 305 688
rect 367 -688 401 688
rect 463 -688 497 688
rect 559 -688 593 688
rect -545 -772 -511 -738
rect -353 -772 -319 -738
rect -161 -772 -127 -738
rect 31 -772 65 -738
rect 223 -772 257 -738
rect 415 -772 449 -738
rect -673 -874 -611 -840
rect -611 -874 611 -840
rect 611 -874 673 -840
<< metal1 >>
rect -461 772 -403 778
rect -461 738 -449 772
rect -415 738 -403 772
rect -461 732 -403 738
rect -269 772 -211 778
rect -269 738 -257 772
rect -223 738 -211 772
rect -269 732 -211 738
rect -77 772 -19 778
rect -77 738 -65 772
rect -31 738 -19 772
rect -77 732 -19 738
rect 115 772 173 778
rect 115 738 127 772
rect 161 738 173 772
rect 115 732 173 738
rect 307 772 365 778
rect 307 738 319 772
rect 353 738 365 772
rect 307 732 365 738
rect 499 772 557 778
rect 499 738 511 772
rect 545 738 557 772
rect 499 732 557 738
rect -599 688 -553 700
rect -599 -688 -593 688
rect -559 -688 -553 688
rect -599 -700 -553 -688
rect -503 688 -457 700
rect -503 -688 -497 688
rect -463 -688 -457 688
rect -503 -700 -457 -688
rect -407 688 -361 700
rect -407 -688 -401 688
rect -367 -688 -361 688
rect -407 -700 -361 -688
rect -311 688 -265 700
rect -311 -688 -305 688
rect -271 -688 -265 688
rect -311 -700 -265 -688
rect -215 688 -169 700
rect -215 -688 -209 688
rect -175 -688 -169 688
rect -215 -700 -169 -688
rect -119 688 -73 700
rect -119 -688 -113 688
rect -79 -688 -73 688
rect -119 -700 -73 -688
rect -23 688 23 700
rect -23 -688 -17 688
rect 17 -688 23 688
rect -23 -700 23 -688
rect 73 688 119 700
rect 73 -688 79 688
rect 113 -688 119 688
rect 73 -700 119 -688
rect 169 688 215 700
rect 169 -688 175 688
rect 209 -688 215 688
rect 169 -700 215 -688
rect 265 688 311 700
rect 265 -688 271 688
rect 305 -688 311 688
rect 265 -700 311 -688
rect 361 688 407 700
rect 361 -688 367 688
rect 401 -688 407 688
rect 361 -700 407 -688
rect 457 688 503 700
rect 457 -688 463 688
rect 497 -688 503 688
rect 457 -700 503 -688
rect 553 688 599 700
rect 553 -688 559 688
rect 593 -688 599 688
rect 553 -700 599 -688
rect -557 -738 -499 -732
rect -557 -772 -545 -738
rect -511 -772 -499 -738
rect -557 -778 -499 -772
rect -365 -738 -307 -732
rect -365 -772 -353 -738
rect -319 -772 -307 -738
rect -365 -778 -307 -772
rect -173 -738 -115 -732
rect -173 -772 -161 -738
rect -127 -772 -115 -738
rect -173 -778 -115 -772
rect 19 -738 77 -732
rect 19 -772 31 -738
rect 65 -772 77 -738
rect 19 -778 77 -772
rect 211 -738 269 -732
rect 211 -772 223 -738
rect 257 -772 269 -738
rect 211 -778 269 -772
rect 403 -738 461 -732
rect 403 -772 415 -738
rect 449 -772 461 -738
rect 403 -778 461 -772
rect -685 -840 685 -834
rect -685 -874 -673 -840
rect 673 -874 685 -840
rect -685 -880 685 -874
<< properties >>
string FIXED_BBOX -690 -857 690 857
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 7.0 l 0.15 m 1 nf 12 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
