magic
tech sky130A
magscale 1 2
timestamp 1797890151
<< checkpaint >>
rect -2195 -2220 2195 2220
<< pwell >>
rect -935 -960 935 960
<< nmoslvt >>
rect -735 -750 -705 750
rect -639 -750 -609 750
rect -543 -750 -513 750
rect -447 -750 -417 750
rect -351 -750 -321 750
rect -255 -750 -225 750
rect -159 -750 -129 750
rect -63 -750 -33 750
rect 33 -750 63 750
rect 129 -750 159 750
rect 225 -750 255 750
rect 321 -750 351 750
rect 417 -750 447 750
rect 513 -750 543 750
rect 609 -750 639 750
rect 705 -750 735 750
<< ndiff >>
rect -797 738 -735 750
rect -797 -738 -785 738
rect -751 -738 -735 738
rect -797 -750 -735 -738
rect -705 738 -639 750
rect -705 -738 -689 738
rect -655 -738 -639 738
rect -705 -750 -639 -738
rect -609 738 -543 750
rect -609 -738 -593 738
rect -559 -738 -543 738
rect -609 -750 -543 -738
rect -513 738 -447 750
rect -513 -738 -497 738
rect -463 -738 -447 738
rect -513 -750 -447 -738
rect -417 738 -351 750
rect -417 -738 -401 738
rect -367 -738 -351 738
rect -417 -750 -351 -738
rect -321 738 -255 750
rect -321 -738 -305 738
rect -271 -738 -255 738
rect -321 -750 -255 -738
rect -225 738 -159 750
rect -225 -738 -209 738
rect -175 -738 -159 738
rect -225 -750 -159 -738
rect -129 738 -63 750
rect -129 -738 -113 738
rect -79 -738 -63 738
rect -129 -750 -63 -738
rect -33 738 33 750
rect -33 -738 -17 738
rect 17 -738 33 738
rect -33 -750 33 -738
rect 63 738 129 750
rect 63 -738 79 738
rect 113 -738 129 738
rect 63 -750 129 -738
rect 159 738 225 750
rect 159 -738 175 738
rect 209 -738 225 738
rect 159 -750 225 -738
rect 255 738 321 750
rect 255 -738 271 738
rect 305 -738 321 738
rect 255 -750 321 -738
rect 351 738 417 750
rect 351 -738 367 738
rect 401 -738 417 738
rect 351 -750 417 -738
rect 447 738 513 750
rect 447 -738 463 738
rect 497 -738 513 738
rect 447 -750 513 -738
rect 543 738 609 750
rect 543 -738 559 738
rect 593 -738 609 738
rect 543 -750 609 -738
rect 639 738 705 750
rect 639 -738 655 738
rect 689 -738 705 738
rect 639 -750 705 -738
rect 735 738 797 750
rect 735 -738 751 738
rect 785 -738 797 738
rect 735 -750 797 -738
<< ndiffc >>
rect -785 -738 -751 738
rect -689 -738 -655 738
rect -593 -738 -559 738
rect -497 -738 -463 738
rect -401 -738 -367 738
rect -305 -738 -271 738
rect -209 -738 -175 738
rect -113 -738 -79 738
rect -17 -738 17 738
rect 79 -738 113 738
rect 175 -738 209 738
rect 271 -738 305 738
rect 367 -738 401 738
rect 463 -738 497 738
rect 559 -738 593 738
rect 655 -738 689 738
rect 751 -738 785 738
<< psubdiff >>
rect -899 890 -803 924
rect 803 890 899 924
rect -899 828 -865 890
rect 865 828 899 890
rect -899 -890 -865 -828
rect 865 -890 899 -828
rect -899 -924 -803 -890
rect 803 -924 899 -890
<< psubdiffcont >>
rect -803 890 803 924
rect -899 -828 -865 828
rect 865 -828 899 828
rect -803 -924 803 -890
<< poly >>
rect -657 822 -591 838
rect -657 788 -641 822
rect -607 788 -591 822
rect -735 750 -705 776
rect -657 772 -591 788
rect -465 822 -399 838
rect -465 788 -449 822
rect -415 788 -399 822
rect -639 750 -609 772
rect -543 750 -513 776
rect -465 772 -399 788
rect -273 822 -207 838
rect -273 788 -257 822
rect -223 788 -207 822
rect -447 750 -417 772
rect -351 750 -321 776
rect -273 772 -207 788
rect -81 822 -15 838
rect -81 788 -65 822
rect -31 788 -15 822
rect -255 750 -225 772
rect -159 750 -129 776
rect -81 772 -15 788
rect 111 822 177 838
rect 111 788 127 822
rect 161 788 177 822
rect -63 750 -33 772
rect 33 750 63 776
rect 111 772 177 788
rect 303 822 369 838
rect 303 788 319 822
rect 353 788 369 822
rect 129 750 159 772
rect 225 750 255 776
rect 303 772 369 788
rect 495 822 561 838
rect 495 788 511 822
rect 545 788 561 822
rect 321 750 351 772
rect 417 750 447 776
rect 495 772 561 788
rect 687 822 753 838
rect 687 788 703 822
rect 737 788 753 822
rect 513 750 543 772
rect 609 750 639 776
rect 687 772 753 788
rect 705 750 735 772
rect -735 -772 -705 -750
rect -753 -788 -687 -772
rect -639 -776 -609 -750
rect -543 -772 -513 -750
rect -753 -822 -737 -788
rect -703 -822 -687 -788
rect -753 -838 -687 -822
rect -561 -788 -495 -772
rect -447 -776 -417 -750
rect -351 -772 -321 -750
rect -561 -822 -545 -788
rect -511 -822 -495 -788
rect -561 -838 -495 -822
rect -369 -788 -303 -772
rect -255 -776 -225 -750
rect -159 -772 -129 -750
rect -369 -822 -353 -788
rect -319 -822 -303 -788
rect -369 -838 -303 -822
rect -177 -788 -111 -772
rect -63 -776 -33 -750
rect 33 -772 63 -750
rect -177 -822 -161 -788
rect -127 -822 -111 -788
rect -177 -838 -111 -822
rect 15 -788 81 -772
rect 129 -776 159 -750
rect 225 -772 255 -750
rect 15 -822 31 -788
rect 65 -822 81 -788
rect 15 -838 81 -822
rect 207 -788 273 -772
rect 321 -776 351 -750
rect 417 -772 447 -750
rect 207 -822 223 -788
rect 257 -822 273 -788
rect 207 -838 273 -822
rect 399 -788 465 -772
rect 513 -776 543 -750
rect 609 -772 639 -750
rect 399 -822 415 -788
rect 449 -822 465 -788
rect 399 -838 465 -822
rect 591 -788 657 -772
rect 705 -776 735 -750
rect 591 -822 607 -788
rect 641 -822 657 -788
rect 591 -838 657 -822
<< polycont >>
rect -641 788 -607 822
rect -449 788 -415 822
rect -257 788 -223 822
rect -65 788 -31 822
rect 127 788 161 822
rect 319 788 353 822
rect 511 788 545 822
rect 703 788 737 822
rect -737 -822 -703 -788
rect -545 -822 -511 -788
rect -353 -822 -319 -788
rect -161 -822 -127 -788
rect 31 -822 65 -788
rect 223 -822 257 -788
rect 415 -822 449 -788
rect 607 -822 641 -788
<< locali >>
rect -899 828 -865 924
rect 865 828 899 924
rect -657 788 -641 822
rect -607 788 -591 822
rect -465 788 -449 822
rect -415 788 -399 822
rect -273 788 -257 822
rect -223 788 -207 822
rect -81 788 -65 822
rect -31 788 -15 822
rect 111 788 127 822
rect 161 788 177 822
rect 303 788 319 822
rect 353 788 369 822
rect 495 788 511 822
rect 545 788 561 822
rect 687 788 703 822
rect 737 788 753 822
rect -785 738 -751 754
rect -785 -754 -751 -738
rect -689 738 -655 754
rect -689 -754 -655 -738
rect -593 738 -559 754
rect -593 -754 -559 -738
rect -497 738 -463 754
rect -497 -754 -463 -738
rect -401 738 -367 754
rect -401 -754 -367 -738
rect -305 738 -271 754
rect -305 -754 -271 -738
rect -209 738 -175 754
rect -209 -754 -175 -738
rect -113 738 -79 754
rect -113 -754 -79 -738
rect -17 738 17 754
rect -17 -754 17 -738
rect 79 738 113 754
rect 79 -754 113 -738
rect 175 738 209 754
rect 175 -754 209 -738
rect 271 738 305 754
rect 271 -754 305 -738
rect 367 738 401 754
rect 367 -754 401 -738
rect 463 738 497 754
rect 463 -754 497 -738
rect 559 738 593 754
rect 559 -754 593 -738
rect 655 738 689 754
rect 655 -754 689 -738
rect 751 738 785 754
rect 751 -754 785 -738
rect -753 -822 -737 -788
rect -703 -822 -687 -788
rect -561 -822 -545 -788
rect -511 -822 -495 -788
rect -369 -822 -353 -788
rect -319 -822 -303 -788
rect -177 -822 -161 -788
rect -127 -822 -111 -788
rect 15 -822 31 -788
rect 65 -822 81 -788
rect 207 -822 223 -788
rect 257 -822 273 -788
rect 399 -822 415 -788
rect 449 -822 465 -788
rect 591 -822 607 -788
rect 641 -822 657 -788
rect -899 -924 -865 -828
rect 865 -924 899 -828
<< viali >>
rect -865 890 -803 924
rect -803 890 803 924
rect 803 890 865 924
rect -641 788 -607 822
rect -449 788 -415 822
rect -257 788 -223 822
rect -65 788 -31 822
rect 127 788 161 822
rect 319 788 353 822
rect 511 788 545 822
rect 703 788 737 822
rect -785 -738 -751 738
rect -689 -738 -655 738
rect -593 -738 -559 738
rect -497 -738 -463 738
rect -401 -738 -367 738
rect -305 -738 -271 738
rect -209 -738 -175 738
rect -113 -738 -79 738
rect -17 -738 17 738
rect 79 -738 113 738
rect 175 -738 209 738
rect 271 -738 305 738
rect 367 -738 401 738
rect 463 -738 497 738
rect 559 -738 593 738
rect 655 -738 689 738
rect 751 -738 785 738
rect -737 -822 -703 -788
rect -545 -822 -511 -788
rect -353 -822 -319 -788
rect -161 -822 -127 -788
rect 31 -822 65 -788
rect 223 -822 257 -788
rect 415 -822 449 -788
rect 607 -822 641 -788
rect -865 -924 -803 -890
rect -803 -924 803 -890
rect 803 -924 865 -890
<< metal1 >>
rect -877 924 877 930
rect -877 890 -865 924
rect 865 890 877 924
rect -877 884 877 890
rect -653 822 -595 828
rect -653 788 -641 822
rect -607 788 -595 822
rect -653 782 -595 788
rect -461 822 -403 828
rect -461 788 -449 822
rect -415 788 -403 822
rect -461 782 -403 788
rect -269 822 -211 828
rect -269 788 -257 822
rect -223 788 -211 822
rect -269 782 -211 788
rect -77 822 -19 828
rect -77 788 -65 822
rect -31 788 -19 822
rect -77 782 -19 788
rect 115 822 173 828
rect 115 788 127 822
rect 161 788 173 822
rect 115 782 173 788
rect 307 822 365 828
rect 307 788 319 822
rect 353 788 365 822
rect 307 782 365 788
rect 499 822 557 828
rect 499 788 511 822
rect 545 788 557 822
rect 499 782 557 788
rect 691 822 749 828
rect 691 788 703 822
rect 737 788 749 822
rect 691 782 749 788
rect -791 738 -745 750
rect -791 -738 -785 738
rect -751 -738 -745 738
rect -791 -750 -745 -738
rect -695 738 -649 750
rect -695 -738 -689 738
rect -655 -738 -649 738
rect -695 -750 -649 -738
rect -599 738 -553 750
rect -599 -738 -593 738
rect -559 -738 -553 738
rect -599 -750 -553 -738
rect -503 738 -457 750
rect -503 -738 -497 738
rect -463 -738 -457 738
rect -503 -750 -457 -738
rect -407 738 -361 750
rect -407 -738 -401 738
rect -367 -738 -361 738
rect -407 -750 -361 -738
rect -311 738 -265 750
rect -311 -738 -305 738
rect -271 -738 -265 738
rect -311 -750 -265 -738
rect -215 738 -169 750
rect -215 -738 -209 738
rect -175 -738 -169 738
rect -215 -750 -169 -738
rect -119 738 -73 750
rect -119 -738 -113 738
rect -79 -738 -73 738
rect -119 -750 -73 -738
rect -23 738 23 750
rect -23 -738 -17 738
rect 17 -738 23 738
rect -23 -750 23 -738
rect 73 738 119 750
rect 73 -738 79 738
rect 113 -738 119 738
rect 73 -750 119 -738
rect 169 738 215 750
rect 169 -738 175 738
rect 209 -738 215 738
rect 169 -750 215 -738
rect 265 738 311 750
rect 265 -738 271 738
rect 305 -738 311 738
rect 265 -750 311 -738
rect 361 738 407 750
rect 361 -738 367 738
rect 401 -738 407 738
rect 361 -750 407 -738
rect 457 738 503 750
rect 457 -738 463 738
rect 497 -738 503 738
rect 457 -750 503 -738
rect 553 738 599 750
rect 553 -738 559 738
rect 593 -738 599 738
rect 553 -750 599 -738
rect 649 738 695 750
rect 649 -738 655 738
rect 689 -738 695 738
rect 649 -750 695 -738
rect 745 738 791 750
rect 745 -738 751 738
rect 785 -738 791 738
rect 745 -750 791 -738
rect -749 -788 -691 -782
rect -749 -822 -737 -788
rect -703 -822 -691 -788
rect -749 -828 -691 -822
rect -557 -788 -499 -782
rect -557 -822 -545 -788
rect -511 -822 -499 -788
rect -557 -828 -499 -822
rect -365 -788 -307 -782
rect -365 -822 -353 -788
rect -319 -822 -307 -788
rect -365 -828 -307 -822
rect -173 -788 -115 -782
rect -173 -822 -161 -788
rect -127 -822 -115 -788
rect -173 -828 -115 -822
rect 19 -788 77 -782
rect 19 -822 31 -788
rect 65 -822 77 -788
rect 19 -828 77 -822
rect 211 -788 269 -782
rect 211 -822 223 -788
rect 257 -822 269 -788
rect 211 -828 269 -822
rect 403 -788 461 -782
rect 403 -822 415 -788
rect 449 -822 461 -788
rect 403 -828 461 -822
rect 595 -788 653 -782
rect 595 -822 607 -788
rect 641 -822 653 -788
rect 595 -828 653 -822
rect -877 -890 877 -884
rect -877 -924 -865 -890
rect 865 -924 877 -890
rect -877 -930 877 -924
<< properties >>
string FIXED_BBOX -882 -907 882 907
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 7.5 l 0.15 m 1 nf 16 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 100
<< end >>
