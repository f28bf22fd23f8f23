magic
tech sky130A
magscale 1 2
timestamp 1797426032
<< checkpaint >>
rect -2291 -2870 2291 2870
<< pwell >>
rect -1031 -1610 1031 1610
<< nmoslvt >>
rect -835 -1400 -785 1400
rect -727 -1400 -677 1400
rect -619 -1400 -569 1400
rect -511 -1400 -461 1400
rect -403 -1400 -353 1400
rect -295 -1400 -245 1400
rect -187 -1400 -137 1400
rect -79 -1400 -29 1400
rect 29 -1400 79 1400
rect 137 -1400 187 1400
rect 245 -1400 295 1400
rect 353 -1400 403 1400
rect 461 -1400 511 1400
rect 569 -1400 619 1400
rect 677 -1400 727 1400
rect 785 -1400 835 1400
<< ndiff >>
rect -893 1388 -835 1400
rect -893 -1388 -881 1388
rect -847 -1388 -835 1388
rect -893 -1400 -835 -1388
rect -785 1388 -727 1400
rect -785 -1388 -773 1388
rect -739 -1388 -727 1388
rect -785 -1400 -727 -1388
rect -677 1388 -619 1400
rect -677 -1388 -665 1388
rect -631 -1388 -619 1388
rect -677 -1400 -619 -1388
rect -569 1388 -511 1400
rect -569 -1388 -557 1388
rect -523 -1388 -511 1388
rect -569 -1400 -511 -1388
rect -461 1388 -403 1400
rect -461 -1388 -449 1388
rect -415 -1388 -403 1388
rect -461 -1400 -403 -1388
rect -353 1388 -295 1400
rect -353 -1388 -341 1388
rect -307 -1388 -295 1388
rect -353 -1400 -295 -1388
rect -245 1388 -187 1400
rect -245 -1388 -233 1388
rect -199 -1388 -187 1388
rect -245 -1400 -187 -1388
rect -137 1388 -79 1400
rect -137 -1388 -125 1388
rect -91 -1388 -79 1388
rect -137 -1400 -79 -1388
rect -29 1388 29 1400
rect -29 -1388 -17 1388
rect 17 -1388 29 1388
rect -29 -1400 29 -1388
rect 79 1388 137 1400
rect 79 -1388 91 1388
rect 125 -1388 137 1388
rect 79 -1400 137 -1388
rect 187 1388 245 1400
rect 187 -1388 199 1388
rect 233 -1388 245 1388
rect 187 -1400 245 -1388
rect 295 1388 353 1400
rect 295 -1388 307 1388
rect 341 -1388 353 1388
rect 295 -1400 353 -1388
rect 403 1388 461 1400
rect 403 -1388 415 1388
rect 449 -1388 461 1388
rect 403 -1400 461 -1388
rect 511 1388 569 1400
rect 511 -1388 523 1388
rect 557 -1388 569 1388
rect 511 -1400 569 -1388
rect 619 1388 677 1400
rect 619 -1388 631 1388
rect 665 -1388 677 1388
rect 619 -1400 677 -1388
rect 727 1388 785 1400
rect 727 -1388 739 1388
rect 773 -1388 785 1388
rect 727 -1400 785 -1388
rect 835 1388 893 1400
rect 835 -1388 847 1388
rect 881 -1388 893 1388
rect 835 -1400 893 -1388
<< ndiffc >>
rect -881 -1388 -847 1388
rect -773 -1388 -739 1388
rect -665 -1388 -631 1388
rect -557 -1388 -523 1388
rect -449 -1388 -415 1388
rect -341 -1388 -307 1388
rect -233 -1388 -199 1388
rect -125 -1388 -91 1388
rect -17 -1388 17 1388
rect 91 -1388 125 1388
rect 199 -1388 233 1388
rect 307 -1388 341 1388
rect 415 -1388 449 1388
rect 523 -1388 557 1388
rect 631 -1388 665 1388
rect 739 -1388 773 1388
rect 847 -1388 881 1388
<< psubdiff >>
rect -995 1540 -899 1574
rect 899 1540 995 1574
rect -995 1478 -961 1540
rect 961 1478 995 1540
rect -995 -1540 -961 -1478
rect 961 -1540 995 -1478
rect -995 -1574 -899 -1540
rect 899 -1574 995 -1540
<< psubdiffcont >>
rect -899 1540 899 1574
rect -995 -1478 -961 1478
rect 961 -1478 995 1478
rect -899 -1574 899 -1540
<< poly >>
rect -735 1472 -669 1488
rect -735 1438 -719 1472
rect -685 1438 -669 1472
rect -835 1400 -785 1426
rect -735 1422 -669 1438
rect -519 1472 -453 1488
rect -519 1438 -503 1472
rect -469 1438 -453 1472
rect -727 1400 -677 1422
rect -619 1400 -569 1426
rect -519 1422 -453 1438
rect -303 1472 -237 1488
rect -303 1438 -287 1472
rect -253 1438 -237 1472
rect -511 1400 -461 1422
rect -403 1400 -353 1426
rect -303 1422 -237 1438
rect -87 1472 -21 1488
rect -87 1438 -71 1472
rect -37 1438 -21 1472
rect -295 1400 -245 1422
rect -187 1400 -137 1426
rect -87 1422 -21 1438
rect 129 1472 195 1488
rect 129 1438 145 1472
rect 179 1438 195 1472
rect -79 1400 -29 1422
rect 29 1400 79 1426
rect 129 1422 195 1438
rect 345 1472 411 1488
rect 345 1438 361 1472
rect 395 1438 411 1472
rect 137 1400 187 1422
rect 245 1400 295 1426
rect 345 1422 411 1438
rect 561 1472 627 1488
rect 561 1438 577 1472
rect 611 1438 627 1472
rect 353 1400 403 1422
rect 461 1400 511 1426
rect 561 1422 627 1438
rect 777 1472 843 1488
rect 777 1438 793 1472
rect 827 1438 843 1472
rect 569 1400 619 1422
rect 677 1400 727 1426
rect 777 1422 843 1438
rect 785 1400 835 1422
rect -835 -1422 -785 -1400
rect -843 -1438 -777 -1422
rect -727 -1426 -677 -1400
rect -619 -1422 -569 -1400
rect -843 -1472 -827 -1438
rect -793 -1472 -777 -1438
rect -843 -1488 -777 -1472
rect -627 -1438 -561 -1422
rect -511 -1426 -461 -1400
rect -403 -1422 -353 -1400
rect -627 -1472 -611 -1438
rect -577 -1472 -561 -1438
rect -627 -1488 -561 -1472
rect -411 -1438 -345 -1422
rect -295 -1426 -245 -1400
rect -187 -1422 -137 -1400
rect -411 -1472 -395 -1438
rect -361 -1472 -345 -1438
rect -411 -1488 -345 -1472
rect -195 -1438 -129 -1422
rect -79 -1426 -29 -1400
rect 29 -1422 79 -1400
rect -195 -1472 -179 -1438
rect -145 -1472 -129 -1438
rect -195 -1488 -129 -1472
rect 21 -1438 87 -1422
rect 137 -1426 187 -1400
rect 245 -1422 295 -1400
rect 21 -1472 37 -1438
rect 71 -1472 87 -1438
rect 21 -1488 87 -1472
rect 237 -1438 303 -1422
rect 353 -1426 403 -1400
rect 461 -1422 511 -1400
rect 237 -1472 253 -1438
rect 287 -1472 303 -1438
rect 237 -1488 303 -1472
rect 453 -1438 519 -1422
rect 569 -1426 619 -1400
rect 677 -1422 727 -1400
rect 453 -1472 469 -1438
rect 503 -1472 519 -1438
rect 453 -1488 519 -1472
rect 669 -1438 735 -1422
rect 785 -1426 835 -1400
rect 669 -1472 685 -1438
rect 719 -1472 735 -1438
rect 669 -1488 735 -1472
<< polycont >>
rect -719 1438 -685 1472
rect -503 1438 -469 1472
rect -287 1438 -253 1472
rect -71 1438 -37 1472
rect 145 1438 179 1472
rect 361 1438 395 1472
rect 577 1438 611 1472
rect 793 1438 827 1472
rect -827 -1472 -793 -1438
rect -611 -1472 -577 -1438
rect -395 -1472 -361 -1438
rect -179 -1472 -145 -1438
rect 37 -1472 71 -1438
rect 253 -1472 287 -1438
rect 469 -1472 503 -1438
rect 685 -1472 719 -1438
<< locali >>
rect -995 1540 -899 1574
rect 899 1540 995 1574
rect -995 1478 -961 1540
rect 961 1478 995 1540
rect -735 1438 -719 1472
rect -685 1438 -669 1472
rect -519 1438 -503 1472
rect -469 1438 -453 1472
rect -303 1438 -287 1472
rect -253 1438 -237 1472
rect -87 1438 -71 1472
rect -37 1438 -21 1472
rect 129 1438 145 1472
rect 179 1438 195 1472
rect 345 1438 361 1472
rect 395 1438 411 1472
rect 561 1438 577 1472
rect 611 1438 627 1472
rect 777 1438 793 1472
rect 827 1438 843 1472
rect -881 1388 -847 1404
rect -881 -1404 -847 -1388
rect -773 1388 -739 1404
rect -773 -1404 -739 -1388
rect -665 1388 -631 1404
rect -665 -1404 -631 -1388
rect -557 1388 -523 1404
rect -557 -1404 -523 -1388
rect -449 1388 -415 1404
rect -449 -1404 -415 -1388
rect -341 1388 -307 1404
rect -341 -1404 -307 -1388
rect -233 1388 -199 1404
rect -233 -1404 -199 -1388
rect -125 1388 -91 1404
rect -125 -1404 -91 -1388
rect -17 1388 17 1404
rect -17 -1404 17 -1388
rect 91 1388 125 1404
rect 91 -1404 125 -1388
rect 199 1388 233 1404
rect 199 -1404 233 -1388
rect 307 1388 341 1404
rect 307 -1404 341 -1388
rect 415 1388 449 1404
rect 415 -1404 449 -1388
rect 523 1388 557 1404
rect 523 -1404 557 -1388
rect 631 1388 665 1404
rect 631 -1404 665 -1388
rect 739 1388 773 1404
rect 739 -1404 773 -1388
rect 847 1388 881 1404
rect 847 -1404 881 -1388
rect -843 -1472 -827 -1438
rect -793 -1472 -777 -1438
rect -627 -1472 -611 -1438
rect -577 -1472 -561 -1438
rect -411 -1472 -395 -1438
rect -361 -1472 -345 -1438
rect -195 -1472 -179 -1438
rect -145 -1472 -129 -1438
rect 21 -1472 37 -1438
rect 71 -1472 87 -1438
rect 237 -1472 253 -1438
rect 287 -1472 303 -1438
rect 453 -1472 469 -1438
rect 503 -1472 519 -1438
rect 669 -1472 685 -1438
rect 719 -1472 735 -1438
rect -995 -1574 -961 -1478
rect 961 -1574 995 -1478
<< viali >>
rect -719 1438 -685 1472
rect -503 1438 -469 1472
rect -287 1438 -253 1472
rect -71 1438 -37 1472
rect 145 1438 179 1472
rect 361 1438 395 1472
rect 577 1438 611 1472
rect 793 1438 827 1472
rect -881 -1388 -847 1388
rect -773 -1388 -739 1388
rect -665 -1388 -631 1388
rect -557 -1388 -523 1388
rect -449 -1388 -415 1388
rect -341 -1388 -307 1388
rect -233 -1388 -199 1388
rect -125 -1388 -91 1388
rect -17 -1388 17 1388
rect 91 -1388 125 1388
rect 199 -1388 233 1388
rect 307 -1388 341 1388
rect 415 -1388 449 1388
rect 523 -1388 557 1388
rect 631 -1388 665 1388
rect 739 -1388 773 1388
rect 847 -1388 881 1388
rect -827 -1472 -793 -1438
rect -611 -1472 -577 -1438
rect -395 -1472 -361 -1438
rect -179 -1472 -145 -1438
rect 37 -1472 71 -1438
rect 253 -1472 287 -1438
rect 469 -1472 503 -1438
rect 685 -1472 719 -1438
rect -961 -1574 -899 -1540
rect -899 -1574 899 -1540
rect 899 -1574 961 -1540
<< metal1 >>
rect -731 1472 -673 1478
rect -731 1438 -719 1472
rect -685 1438 -673 1472
rect -731 1432 -673 1438
rect -515 1472 -457 1478
rect -515 1438 -503 1472
rect -469 1438 -457 1472
rect -515 1432 -457 1438
rect -299 1472 -241 1478
rect -299 1438 -287 1472
rect -253 1438 -241 1472
rect -299 1432 -241 1438
rect -83 1472 -25 1478
rect -83 1438 -71 1472
rect -37 1438 -25 1472
rect -83 1432 -25 1438
rect 133 1472 191 1478
rect 133 1438 145 1472
rect 179 1438 191 1472
rect 133 1432 191 1438
rect 349 1472 407 1478
rect 349 1438 361 1472
rect 395 1438 407 1472
rect 349 1432 407 1438
rect 565 1472 623 1478
rect 565 1438 577 1472
rect 611 1438 623 1472
rect 565 1432 623 1438
rect 781 1472 839 1478
rect 781 1438 793 1472
rect 827 1438 839 1472
rect 781 1432 839 1438
rect -887 1388 -841 1400
rect -887 -1388 -881 1388
rect -847 -1388 -841 1388
rect -887 -1400 -841 -1388
rect -779 1388 -733 1400
rect -779 -1388 -773 1388
rect -739 -1388 -733 1388
rect -779 -1400 -733 -1388
rect -671 1388 -625 1400
rect -671 -1388 -665 1388
rect -631 -1388 -625 1388
rect -671 -1400 -625 -1388
rect -563 1388 -517 1400
rect -563 -1388 -557 1388
rect -523 -1388 -517 1388
rect -563 -1400 -517 -1388
rect -455 1388 -409 1400
rect -455 -1388 -449 1388
rect -415 -1388 -409 1388
rect -455 -1400 -409 -1388
rect -347 1388 -301 1400
rect -347 -1388 -341 1388
rect -307 -1388 -301 1388
rect -347 -1400 -301 -1388
rect -239 1388 -193 1400
rect -239 -1388 -233 1388
rect -199 -1388 -193 1388
rect -239 -1400 -193 -1388
rect -131 1388 -85 1400
rect -131 -1388 -125 1388
rect -91 -1388 -85 1388
rect -131 -1400 -85 -1388
rect -23 1388 23 1400
rect -23 -1388 -17 1388
rect 17 -1388 23 1388
rect -23 -1400 23 -1388
rect 85 1388 131 1400
rect 85 -1388 91 1388
rect 125 -1388 131 1388
rect 85 -1400 131 -1388
rect 193 1388 239 1400
rect 193 -1388 199 1388
rect 233 -1388 239 1388
rect 193 -1400 239 -1388
rect 301 1388 347 1400
rect 301 -1388 307 1388
rect 341 -1388 347 1388
rect 301 -1400 347 -1388
rect 409 1388 455 1400
rect 409 -1388 415 1388
rect 449 -1388 455 1388
rect 409 -1400 455 -1388
rect 517 1388 563 1400
rect 517 -1388 523 1388
rect 557 -1388 563 1388
rect 517 -1400 563 -1388
rect 625 1388 671 1400
rect 625 -1388 631 1388
rect 665 -1388 671 1388
rect 625 -1400 671 -1388
rect 733 1388 779 1400
rect 733 -1388 739 1388
rect 773 -1388 779 1388
rect 733 -1400 779 -1388
rect 841 1388 887 1400
rect 841 -1388 847 1388
rect 881 -1388 887 1388
rect 841 -1400 887 -1388
rect -839 -1438 -781 -1432
rect -839 -1472 -827 -1438
rect -793 -1472 -781 -1438
rect -839 -1478 -781 -1472
rect -623 -1438 -565 -1432
rect -623 -1472 -611 -1438
rect -577 -1472 -565 -1438
rect -623 -1478 -565 -1472
rect -407 -1438 -349 -1432
rect -407 -1472 -395 -1438
rect -361 -1472 -349 -1438
rect -407 -1478 -349 -1472
rect -191 -1438 -133 -1432
rect -191 -1472 -179 -1438
rect -145 -1472 -133 -1438
rect -191 -1478 -133 -1472
rect 25 -1438 83 -1432
rect 25 -1472 37 -1438
rect 71 -1472 83 -1438
rect 25 -1478 83 -1472
rect 241 -1438 299 -1432
rect 241 -1472 253 -1438
rect 287 -1472 299 -1438
rect 241 -1478 299 -1472
rect 457 -1438 515 -1432
rect 457 -1472 469 -1438
rect 503 -1472 515 -1438
rect 457 -1478 515 -1472
rect 673 -1438 731 -1432
rect 673 -1472 685 -1438
rect 719 -1472 731 -1438
rect 673 -1478 731 -1472
rect -973 -1540 973 -1534
rect -973 -1574 -961 -1540
rect 961 -1574 973 -1540
rect -973 -1580 973 -1574
<< properties >>
string FIXED_BBOX -978 -1557 978 1557
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 14.0 l 0.25 m 1 nf 16 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
