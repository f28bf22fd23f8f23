magic
tech sky130A
magscale 1 2
timestamp 1797409429
<< checkpaint >>
rect -2195 -2070 2195 2070
<< pwell >>
rect -935 -810 935 810
<< nmoslvt >>
rect -735 -600 -705 600
rect -639 -600 -609 600
rect -543 -600 -513 600
rect -447 -600 -417 600
rect -351 -600 -321 600
rect -255 -600 -225 600
rect -159 -600 -129 600
rect -63 -600 -33 600
rect 33 -600 63 600
rect 129 -600 159 600
rect 225 -600 255 600
rect 321 -600 351 600
rect 417 -600 447 600
rect 513 -600 543 600
rect 609 -600 639 600
rect 705 -600 735 600
<< ndiff >>
rect -797 588 -735 600
rect -797 -588 -785 588
rect -751 -588 -735 588
rect -797 -600 -735 -588
rect -705 588 -639 600
rect -705 -588 -689 588
rect -655 -588 -639 588
rect -705 -600 -639 -588
rect -609 588 -543 600
rect -609 -588 -593 588
rect -559 -588 -543 588
rect -609 -600 -543 -588
rect -513 588 -447 600
rect -513 -588 -497 588
rect -463 -588 -447 588
rect -513 -600 -447 -588
rect -417 588 -351 600
rect -417 -588 -401 588
rect -367 -588 -351 588
rect -417 -600 -351 -588
rect -321 588 -255 600
rect -321 -588 -305 588
rect -271 -588 -255 588
rect -321 -600 -255 -588
rect -225 588 -159 600
rect -225 -588 -209 588
rect -175 -588 -159 588
rect -225 -600 -159 -588
rect -129 588 -63 600
rect -129 -588 -113 588
rect -79 -588 -63 588
rect -129 -600 -63 -588
rect -33 588 33 600
rect -33 -588 -17 588
rect 17 -588 33 588
rect -33 -600 33 -588
rect 63 588 129 600
rect 63 -588 79 588
rect 113 -588 129 588
rect 63 -600 129 -588
rect 159 588 225 600
rect 159 -588 175 588
rect 209 -588 225 588
rect 159 -600 225 -588
rect 255 588 321 600
rect 255 -588 271 588
rect 305 -588 321 588
rect 255 -600 321 -588
rect 351 588 417 600
rect 351 -588 367 588
rect 401 -588 417 588
rect 351 -600 417 -588
rect 447 588 513 600
rect 447 -588 463 588
rect 497 -588 513 588
rect 447 -600 513 -588
rect 543 588 609 600
rect 543 -588 559 588
rect 593 -588 609 588
rect 543 -600 609 -588
rect 639 588 705 600
rect 639 -588 655 588
rect 689 -588 705 588
rect 639 -600 705 -588
rect 735 588 797 600
rect 735 -588 751 588
rect 785 -588 797 588
rect 735 -600 797 -588
<< ndiffc >>
rect -785 -588 -751 588
rect -689 -588 -655 588
rect -593 -588 -559 588
rect -497 -588 -463 588
rect -401 -588 -367 588
rect -305 -588 -271 588
rect -209 -588 -175 588
rect -113 -588 -79 588
rect -17 -588 17 588
rect 79 -588 113 588
rect 175 -588 209 588
rect 271 -588 305 588
rect 367 -588 401 588
rect 463 -588 497 588
rect 559 -588 593 588
rect 655 -588 689 588
rect 751 -588 785 588
<< psubdiff >>
rect -899 740 -803 774
rect 803 740 899 774
rect -899 678 -865 740
rect 865 678 899 740
rect -899 -740 -865 -678
rect 865 -740 899 -678
rect -899 -774 -803 -740
rect 803 -774 899 -740
<< psubdiffcont >>
rect -803 740 803 774
rect -899 -678 -865 678
rect 865 -678 899 678
rect -803 -774 803 -740
<< poly >>
rect -657 672 -591 688
rect -657 638 -641 672
rect -607 638 -591 672
rect -735 600 -705 626
rect -657 622 -591 638
rect -465 672 -399 688
rect -465 638 -449 672
rect -415 638 -399 672
rect -639 600 -609 622
rect -543 600 -513 626
rect -465 622 -399 638
rect -273 672 -207 688
rect -273 638 -257 672
rect -223 638 -207 672
rect -447 600 -417 622
rect -351 600 -321 626
rect -273 622 -207 638
rect -81 672 -15 688
rect -81 638 -65 672
rect -31 638 -15 672
rect -255 600 -225 622
rect -159 600 -129 626
rect -81 622 -15 638
rect 111 672 177 688
rect 111 638 127 672
rect 161 638 177 672
rect -63 600 -33 622
rect 33 600 63 626
rect 111 622 177 638
rect 303 672 369 688
rect 303 638 319 672
rect 353 638 369 672
rect 129 600 159 622
rect 225 600 255 626
rect 303 622 369 638
rect 495 672 561 688
rect 495 638 511 672
rect 545 638 561 672
rect 321 600 351 622
rect 417 600 447 626
rect 495 622 561 638
rect 687 672 753 688
rect 687 638 703 672
rect 737 638 753 672
rect 513 600 543 622
rect 609 600 639 626
rect 687 622 753 638
rect 705 600 735 622
rect -735 -622 -705 -600
rect -753 -638 -687 -622
rect -639 -626 -609 -600
rect -543 -622 -513 -600
rect -753 -672 -737 -638
rect -703 -672 -687 -638
rect -753 -688 -687 -672
rect -561 -638 -495 -622
rect -447 -626 -417 -600
rect -351 -622 -321 -600
rect -561 -672 -545 -638
rect -511 -672 -495 -638
rect -561 -688 -495 -672
rect -369 -638 -303 -622
rect -255 -626 -225 -600
rect -159 -622 -129 -600
rect -369 -672 -353 -638
rect -319 -672 -303 -638
rect -369 -688 -303 -672
rect -177 -638 -111 -622
rect -63 -626 -33 -600
rect 33 -622 63 -600
rect -177 -672 -161 -638
rect -127 -672 -111 -638
rect -177 -688 -111 -672
rect 15 -638 81 -622
rect 129 -626 159 -600
rect 225 -622 255 -600
rect 15 -672 31 -638
rect 65 -672 81 -638
rect 15 -688 81 -672
rect 207 -638 273 -622
rect 321 -626 351 -600
rect 417 -622 447 -600
rect 207 -672 223 -638
rect 257 -672 273 -638
rect 207 -688 273 -672
rect 399 -638 465 -622
rect 513 -626 543 -600
rect 609 -622 639 -600
rect 399 -672 415 -638
rect 449 -672 465 -638
rect 399 -688 465 -672
rect 591 -638 657 -622
rect 705 -626 735 -600
rect 591 -672 607 -638
rect 641 -672 657 -638
rect 591 -688 657 -672
<< polycont >>
rect -641 638 -607 672
rect -449 638 -415 672
rect -257 638 -223 672
rect -65 638 -31 672
rect 127 638 161 672
rect 319 638 353 672
rect 511 638 545 672
rect 703 638 737 672
rect -737 -672 -703 -638
rect -545 -672 -511 -638
rect -353 -672 -319 -638
rect -161 -672 -127 -638
rect 31 -672 65 -638
rect 223 -672 257 -638
rect 415 -672 449 -638
rect 607 -672 641 -638
<< locali >>
rect -899 678 -865 774
rect 865 678 899 774
rect -657 638 -641 672
rect -607 638 -591 672
rect -465 638 -449 672
rect -415 638 -399 672
rect -273 638 -257 672
rect -223 638 -207 672
rect -81 638 -65 672
rect -31 638 -15 672
rect 111 638 127 672
rect 161 638 177 672
rect 303 638 319 672
rect 353 638 369 672
rect 495 638 511 672
rect 545 638 561 672
rect 687 638 703 672
rect 737 638 753 672
rect -785 588 -751 604
rect -785 -604 -751 -588
rect -689 588 -655 604
rect -689 -604 -655 -588
rect -593 588 -559 604
rect -593 -604 -559 -588
rect -497 588 -463 604
rect -497 -604 -463 -588
rect -401 588 -367 604
rect -401 -604 -367 -588
rect -305 588 -271 604
rect -305 -604 -271 -588
rect -209 588 -175 604
rect -209 -604 -175 -588
rect -113 588 -79 604
rect -113 -604 -79 -588
rect -17 588 17 604
rect -17 -604 17 -588
rect 79 588 113 604
rect 79 -604 113 -588
rect 175 588 209 604
rect 175 -604 209 -588
rect 271 588 305 604
rect 271 -604 305 -588
rect 367 588 401 604
rect 367 -604 401 -588
rect 463 588 497 604
rect 463 -604 497 -588
rect 559 588 593 604
rect 559 -604 593 -588
rect 655 588 689 604
rect 655 -604 689 -588
rect 751 588 785 604
rect 751 -604 785 -588
rect -753 -672 -737 -638
rect -703 -672 -687 -638
rect -561 -672 -545 -638
rect -511 -672 -495 -638
rect -369 -672 -353 -638
rect -319 -672 -303 -638
rect -177 -672 -161 -638
rect -127 -672 -111 -638
rect 15 -672 31 -638
rect 65 -672 81 -638
rect 207 -672 223 -638
rect 257 -672 273 -638
rect 399 -672 415 -638
rect 449 -672 465 -638
rect 591 -672 607 -638
rect 641 -672 657 -638
rect -899 -774 -865 -678
rect 865 -774 899 -678
<< viali >>
rect -865 740 -803 774
rect -803 740 803 774
rect 803 740 865 774
rect -641 638 -607 672
rect -449 638 -415 672
rect -257 638 -223 672
rect -65 638 -31 672
rect 127 638 161 672
rect 319 638 353 672
rect 511 638 545 672
rect 703 638 737 672
rect -785 -588 -751 588
rect -689 -588 -655 588
rect -593 -588 -559 588
rect -497 -588 -463 588
rect -401 -588 -367 588
rect -305 -588 -271 588
rect -209 -588 -175 588
rect -113 -588 -79 588
rect -17 -588 17 588
rect 79 -588 113 588
rect 175 -588 209 588
rect 271 -588 305 588
rect 367 -588 401 588
rect 463 -588 497 588
rect 559 -588 593 588
rect 655 -588 689 588
rect 751 -588 785 588
rect -737 -672 -703 -638
rect -545 -672 -511 -638
rect -353 -672 -319 -638
rect -161 -672 -127 -638
rect 31 -672 65 -638
rect 223 -672 257 -638
rect 415 -672 449 -638
rect 607 -672 641 -638
rect -865 -774 -803 -740
rect -803 -774 803 -740
rect 803 -774 865 -740
<< metal1 >>
rect -877 774 877 780
rect -877 740 -865 774
rect 865 740 877 774
rect -877 734 877 740
rect -653 672 -595 678
rect -653 638 -641 672
rect -607 638 -595 672
rect -653 632 -595 638
rect -461 672 -403 678
rect -461 638 -449 672
rect -415 638 -403 672
rect -461 632 -403 638
rect -269 672 -211 678
rect -269 638 -257 672
rect -223 638 -211 672
rect -269 632 -211 638
rect -77 672 -19 678
rect -77 638 -65 672
rect -31 638 -19 672
rect -77 632 -19 638
rect 115 672 173 678
rect 115 638 127 672
rect 161 638 173 672
rect 115 632 173 638
rect 307 672 365 678
rect 307 638 319 672
rect 353 638 365 672
rect 307 632 365 638
rect 499 672 557 678
rect 499 638 511 672
rect 545 638 557 672
rect 499 632 557 638
rect 691 672 749 678
rect 691 638 703 672
rect 737 638 749 672
rect 691 632 749 638
rect -791 588 -745 600
rect -791 -588 -785 588
rect -751 -588 -745 588
rect -791 -600 -745 -588
rect -695 588 -649 600
rect -695 -588 -689 588
rect -655 -588 -649 588
rect -695 -600 -649 -588
rect -599 588 -553 600
rect -599 -588 -593 588
rect -559 -588 -553 588
rect -599 -600 -553 -588
rect -503 588 -457 600
rect -503 -588 -497 588
rect -463 -588 -457 588
rect -503 -600 -457 -588
rect -407 588 -361 600
rect -407 -588 -401 588
rect -367 -588 -361 588
rect -407 -600 -361 -588
rect -311 588 -265 600
rect -311 -588 -305 588
rect -271 -588 -265 588
rect -311 -600 -265 -588
rect -215 588 -169 600
rect -215 -588 -209 588
rect -175 -588 -169 588
rect -215 -600 -169 -588
rect -119 588 -73 600
rect -119 -588 -113 588
rect -79 -588 -73 588
rect -119 -600 -73 -588
rect -23 588 23 600
rect -23 -588 -17 588
rect 17 -588 23 588
rect -23 -600 23 -588
rect 73 588 119 600
rect 73 -588 79 588
rect 113 -588 119 588
rect 73 -600 119 -588
rect 169 588 215 600
rect 169 -588 175 588
rect 209 -588 215 588
rect 169 -600 215 -588
rect 265 588 311 600
rect 265 -588 271 588
rect 305 -588 311 588
rect 265 -600 311 -588
rect 361 588 407 600
rect 361 -588 367 588
rect 401 -588 407 588
rect 361 -600 407 -588
rect 457 588 503 600
rect 457 -588 463 588
rect 497 -588 503 588
rect 457 -600 503 -588
rect 553 588 599 600
rect 553 -588 559 588
rect 593 -588 599 588
rect 553 -600 599 -588
rect 649 588 695 600
rect 649 -588 655 588
rect 689 -588 695 588
rect 649 -600 695 -588
rect 745 588 791 600
rect 745 -588 751 588
rect 785 -588 791 588
rect 745 -600 791 -588
rect -749 -638 -691 -632
rect -749 -672 -737 -638
rect -703 -672 -691 -638
rect -749 -678 -691 -672
rect -557 -638 -499 -632
rect -557 -672 -545 -638
rect -511 -672 -499 -638
rect -557 -678 -499 -672
rect -365 -638 -307 -632
rect -365 -672 -353 -638
rect -319 -672 -307 -638
rect -365 -678 -307 -672
rect -173 -638 -115 -632
rect -173 -672 -161 -638
rect -127 -672 -115 -638
rect -173 -678 -115 -672
rect 19 -638 77 -632
rect 19 -672 31 -638
rect 65 -672 77 -638
rect 19 -678 77 -672
rect 211 -638 269 -632
rect 211 -672 223 -638
rect 257 -672 269 -638
rect 211 -678 269 -672
rect 403 -638 461 -632
rect 403 -672 415 -638
rect 449 -672 461 -638
rect 403 -678 461 -672
rect 595 -638 653 -632
rect 595 -672 607 -638
rect 641 -672 653 -638
rect 595 -678 653 -672
rect -877 -740 877 -734
rect -877 -774 -865 -740
rect 865 -774 877 -740
rect -877 -780 877 -774
<< properties >>
string FIXED_BBOX -882 -757 882 757
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 6.0 l 0.15 m 1 nf 16 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
