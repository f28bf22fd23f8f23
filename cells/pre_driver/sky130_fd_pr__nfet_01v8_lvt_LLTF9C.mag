magic
tech sky130A
magscale 1 2
timestamp 1797890149
<< checkpaint >>
rect -2723 -3470 2723 3470
<< pwell >>
rect -1463 -2210 1463 2210
<< nmoslvt >>
rect -1267 -2000 -1217 2000
rect -1159 -2000 -1109 2000
rect -1051 -2000 -1001 2000
rect -943 -2000 -893 2000
rect -835 -2000 -785 2000
rect -727 -2000 -677 2000
rect -619 -2000 -569 2000
rect -511 -2000 -461 2000
rect -403 -2000 -353 2000
rect -295 -2000 -245 2000
rect -187 -2000 -137 2000
rect -79 -2000 -29 2000
rect 29 -2000 79 2000
rect 137 -2000 187 2000
rect 245 -2000 295 2000
rect 353 -2000 403 2000
rect 461 -2000 511 2000
rect 569 -2000 619 2000
rect 677 -2000 727 2000
rect 785 -2000 835 2000
rect 893 -2000 943 2000
rect 1001 -2000 1051 2000
rect 1109 -2000 1159 2000
rect 1217 -2000 1267 2000
<< ndiff >>
rect -1325 1988 -1267 2000
rect -1325 -1988 -1313 1988
rect -1279 -1988 -1267 1988
rect -1325 -2000 -1267 -1988
rect -1217 1988 -1159 2000
rect -1217 -1988 -1205 1988
rect -1171 -1988 -1159 1988
rect -1217 -2000 -1159 -1988
rect -1109 1988 -1051 2000
rect -1109 -1988 -1097 1988
rect -1063 -1988 -1051 1988
rect -1109 -2000 -1051 -1988
rect -1001 1988 -943 2000
rect -1001 -1988 -989 1988
rect -955 -1988 -943 1988
rect -1001 -2000 -943 -1988
rect -893 1988 -835 2000
rect -893 -1988 -881 1988
rect -847 -1988 -835 1988
rect -893 -2000 -835 -1988
rect -785 1988 -727 2000
rect -785 -1988 -773 1988
rect -739 -1988 -727 1988
rect -785 -2000 -727 -1988
rect -677 1988 -619 2000
rect -677 -1988 -665 1988
rect -631 -1988 -619 1988
rect -677 -2000 -619 -1988
rect -569 1988 -511 2000
rect -569 -1988 -557 1988
rect -523 -1988 -511 1988
rect -569 -2000 -511 -1988
rect -461 1988 -403 2000
rect -461 -1988 -449 1988
rect -415 -1988 -403 1988
rect -461 -2000 -403 -1988
rect -353 1988 -295 2000
rect -353 -1988 -341 1988
rect -307 -1988 -295 1988
rect -353 -2000 -295 -1988
rect -245 1988 -187 2000
rect -245 -1988 -233 1988
rect -199 -1988 -187 1988
rect -245 -2000 -187 -1988
rect -137 1988 -79 2000
rect -137 -1988 -125 1988
rect -91 -1988 -79 1988
rect -137 -2000 -79 -1988
rect -29 1988 29 2000
rect -29 -1988 -17 1988
rect 17 -1988 29 1988
rect -29 -2000 29 -1988
rect 79 1988 137 2000
rect 79 -1988 91 1988
rect 125 -1988 137 1988
rect 79 -2000 137 -1988
rect 187 1988 245 2000
rect 187 -1988 199 1988
rect 233 -1988 245 1988
rect 187 -2000 245 -1988
rect 295 1988 353 2000
rect 295 -1988 307 1988
rect 341 -1988 353 1988
rect 295 -2000 353 -1988
rect 403 1988 461 2000
rect 403 -1988 415 1988
rect 449 -1988 461 1988
rect 403 -2000 461 -1988
rect 511 1988 569 2000
rect 511 -1988 523 1988
rect 557 -1988 569 1988
rect 511 -2000 569 -1988
rect 619 1988 677 2000
rect 619 -1988 631 1988
rect 665 -1988 677 1988
rect 619 -2000 677 -1988
rect 727 1988 785 2000
rect 727 -1988 739 1988
rect 773 -1988 785 1988
rect 727 -2000 785 -1988
rect 835 1988 893 2000
rect 835 -1988 847 1988
rect 881 -1988 893 1988
rect 835 -2000 893 -1988
rect 943 1988 1001 2000
rect 943 -1988 955 1988
rect 989 -1988 1001 1988
rect 943 -2000 1001 -1988
rect 1051 1988 1109 2000
rect 1051 -1988 1063 1988
rect 1097 -1988 1109 1988
rect 1051 -2000 1109 -1988
rect 1159 1988 1217 2000
rect 1159 -1988 1171 1988
rect 1205 -1988 1217 1988
rect 1159 -2000 1217 -1988
rect 1267 1988 1325 2000
rect 1267 -1988 1279 1988
rect 1313 -1988 1325 1988
rect 1267 -2000 1325 -1988
<< ndiffc >>
rect -1313 -1988 -1279 1988
rect -1205 -1988 -1171 1988
rect -1097 -1988 -1063 1988
rect -989 -1988 -955 1988
rect -881 -1988 -847 1988
rect -773 -1988 -739 1988
rect -665 -1988 -631 1988
rect -557 -1988 -523 1988
rect -449 -1988 -415 1988
rect -341 -1988 -307 1988
rect -233 -1988 -199 1988
rect -125 -1988 -91 1988
rect -17 -1988 17 1988
rect 91 -1988 125 1988
rect 199 -1988 233 1988
rect 307 -1988 341 1988
rect 415 -1988 449 1988
rect 523 -1988 557 1988
rect 631 -1988 665 1988
rect 739 -1988 773 1988
rect 847 -1988 881 1988
rect 955 -1988 989 1988
rect 1063 -1988 1097 1988
rect 1171 -1988 1205 1988
rect 1279 -1988 1313 1988
<< psubdiff >>
rect -1427 2140 -1331 2174
rect 1331 2140 1427 2174
rect -1427 2078 -1393 2140
rect 1393 2078 1427 2140
rect -1427 -2140 -1393 -2078
rect 1393 -2140 1427 -2078
rect -1427 -2174 -1331 -2140
rect 1331 -2174 1427 -2140
<< psubdiffcont >>
rect -1331 2140 1331 2174
rect -1427 -2078 -1393 2078
rect 1393 -2078 1427 2078
rect -1331 -2174 1331 -2140
<< poly >>
rect -1167 2072 -1101 2088
rect -1167 2038 -1151 2072
rect -1117 2038 -1101 2072
rect -1267 2000 -1217 2026
rect -1167 2022 -1101 2038
rect -951 2072 -885 2088
rect -951 2038 -935 2072
rect -901 2038 -885 2072
rect -1159 2000 -1109 2022
rect -1051 2000 -1001 2026
rect -951 2022 -885 2038
rect -735 2072 -669 2088
rect -735 2038 -719 2072
rect -685 2038 -669 2072
rect -943 2000 -893 2022
rect -835 2000 -785 2026
rect -735 2022 -669 2038
rect -519 2072 -453 2088
rect -519 2038 -503 2072
rect -469 2038 -453 2072
rect -727 2000 -677 2022
rect -619 2000 -569 2026
rect -519 2022 -453 2038
rect -303 2072 -237 2088
rect -303 2038 -287 2072
rect -253 2038 -237 2072
rect -511 2000 -461 2022
rect -403 2000 -353 2026
rect -303 2022 -237 2038
rect -87 2072 -21 2088
rect -87 2038 -71 2072
rect -37 2038 -21 2072
rect -295 2000 -245 2022
rect -187 2000 -137 2026
rect -87 2022 -21 2038
rect 129 2072 195 2088
rect 129 2038 145 2072
rect 179 2038 195 2072
rect -79 2000 -29 2022
rect 29 2000 79 2026
rect 129 2022 195 2038
rect 345 2072 411 2088
rect 345 2038 361 2072
rect 395 2038 411 2072
rect 137 2000 187 2022
rect 245 2000 295 2026
rect 345 2022 411 2038
rect 561 2072 627 2088
rect 561 2038 577 2072
rect 611 2038 627 2072
rect 353 2000 403 2022
rect 461 2000 511 2026
rect 561 2022 627 2038
rect 777 2072 843 2088
rect 777 2038 793 2072
rect 827 2038 843 2072
rect 569 2000 619 2022
rect 677 2000 727 2026
rect 777 2022 843 2038
rect 993 2072 1059 2088
rect 993 2038 1009 2072
rect 1043 2038 1059 2072
rect 785 2000 835 2022
rect 893 2000 943 2026
rect 993 2022 1059 2038
rect 1209 2072 1275 2088
rect 1209 2038 1225 2072
rect 1259 2038 1275 2072
rect 1001 2000 1051 2022
rect 1109 2000 1159 2026
rect 1209 2022 1275 2038
rect 1217 2000 1267 2022
rect -1267 -2022 -1217 -2000
rect -1275 -2038 -1209 -2022
rect -1159 -2026 -1109 -2000
rect -1051 -2022 -1001 -2000
rect -1275 -2072 -1259 -2038
rect -1225 -2072 -1209 -2038
rect -1275 -2088 -1209 -2072
rect -1059 -2038 -993 -2022
rect -943 -2026 -893 -2000
rect -835 -2022 -785 -2000
rect -1059 -2072 -1043 -2038
rect -1009 -2072 -993 -2038
rect -1059 -2088 -993 -2072
rect -843 -2038 -777 -2022
rect -727 -2026 -677 -2000
rect -619 -2022 -569 -2000
rect -843 -2072 -827 -2038
rect -793 -2072 -777 -2038
rect -843 -2088 -777 -2072
rect -627 -2038 -561 -2022
rect -511 -2026 -461 -2000
rect -403 -2022 -353 -2000
rect -627 -2072 -611 -2038
rect -577 -2072 -561 -2038
rect -627 -2088 -561 -2072
rect -411 -2038 -345 -2022
rect -295 -2026 -245 -2000
rect -187 -2022 -137 -2000
rect -411 -2072 -395 -2038
rect -361 -2072 -345 -2038
rect -411 -2088 -345 -2072
rect -195 -2038 -129 -2022
rect -79 -2026 -29 -2000
rect 29 -2022 79 -2000
rect -195 -2072 -179 -2038
rect -145 -2072 -129 -2038
rect -195 -2088 -129 -2072
rect 21 -2038 87 -2022
rect 137 -2026 187 -2000
rect 245 -2022 295 -2000
rect 21 -2072 37 -2038
rect 71 -2072 87 -2038
rect 21 -2088 87 -2072
rect 237 -2038 303 -2022
rect 353 -2026 403 -2000
rect 461 -2022 511 -2000
rect 237 -2072 253 -2038
rect 287 -2072 303 -2038
rect 237 -2088 303 -2072
rect 453 -2038 519 -2022
rect 569 -2026 619 -2000
rect 677 -2022 727 -2000
rect 453 -2072 469 -2038
rect 503 -2072 519 -2038
rect 453 -2088 519 -2072
rect 669 -2038 735 -2022
rect 785 -2026 835 -2000
rect 893 -2022 943 -2000
rect 669 -2072 685 -2038
rect 719 -2072 735 -2038
rect 669 -2088 735 -2072
rect 885 -2038 951 -2022
rect 1001 -2026 1051 -2000
rect 1109 -2022 1159 -2000
rect 885 -2072 901 -2038
rect 935 -2072 951 -2038
rect 885 -2088 951 -2072
rect 1101 -2038 1167 -2022
rect 1217 -2026 1267 -2000
rect 1101 -2072 1117 -2038
rect 1151 -2072 1167 -2038
rect 1101 -2088 1167 -2072
<< polycont >>
rect -1151 2038 -1117 2072
rect -935 2038 -901 2072
rect -719 2038 -685 2072
rect -503 2038 -469 2072
rect -287 2038 -253 2072
rect -71 2038 -37 2072
rect 145 2038 179 2072
rect 361 2038 395 2072
rect 577 2038 611 2072
rect 793 2038 827 2072
rect 1009 2038 1043 2072
rect 1225 2038 1259 2072
rect -1259 -2072 -1225 -2038
rect -1043 -2072 -1009 -2038
rect -827 -2072 -793 -2038
rect -611 -2072 -577 -2038
rect -395 -2072 -361 -2038
rect -179 -2072 -145 -2038
rect 37 -2072 71 -2038
rect 253 -2072 287 -2038
rect 469 -2072 503 -2038
rect 685 -2072 719 -2038
rect 901 -2072 935 -2038
rect 1117 -2072 1151 -2038
<< locali >>
rect -1427 2140 -1331 2174
rect 1331 2140 1427 2174
rect -1427 2078 -1393 2140
rect 1393 2078 1427 2140
rect -1167 2038 -1151 2072
rect -1117 2038 -1101 2072
rect -951 2038 -935 2072
rect -901 2038 -885 2072
rect -735 2038 -719 2072
rect -685 2038 -669 2072
rect -519 2038 -503 2072
rect -469 2038 -453 2072
rect -303 2038 -287 2072
rect -253 2038 -237 2072
rect -87 2038 -71 2072
rect -37 2038 -21 2072
rect 129 2038 145 2072
rect 179 2038 195 2072
rect 345 2038 361 2072
rect 395 2038 411 2072
rect 561 2038 577 2072
rect 611 2038 627 2072
rect 777 2038 793 2072
rect 827 2038 843 2072
rect 993 2038 1009 2072
rect 1043 2038 1059 2072
rect 1209 2038 1225 2072
rect 1259 2038 1275 2072
rect -1313 1988 -1279 2004
rect -1313 -2004 -1279 -1988
rect -1205 1988 -1171 2004
rect -1205 -2004 -1171 -1988
rect -1097 1988 -1063 2004
rect -1097 -2004 -1063 -1988
rect -989 1988 -955 2004
rect -989 -2004 -955 -1988
rect -881 1988 -847 2004
rect -881 -2004 -847 -1988
rect -773 1988 -739 2004
rect -773 -2004 -739 -1988
rect -665 1988 -631 2004
rect -665 -2004 -631 -1988
rect -557 1988 -523 2004
rect -557 -2004 -523 -1988
rect -449 1988 -415 2004
rect -449 -2004 -415 -1988
rect -341 1988 -307 2004
rect -341 -2004 -307 -1988
rect -233 1988 -199 2004
rect -233 -2004 -199 -1988
rect -125 1988 -91 2004
rect -125 -2004 -91 -1988
rect -17 1988 17 2004
rect -17 -2004 17 -1988
rect 91 1988 125 2004
rect 91 -2004 125 -1988
rect 199 1988 233 2004
rect 199 -2004 233 -1988
rect 307 1988 341 2004
rect 307 -2004 341 -1988
rect 415 1988 449 2004
rect 415 -2004 449 -1988
rect 523 1988 557 2004
rect 523 -2004 557 -1988
rect 631 1988 665 2004
rect 631 -2004 665 -1988
rect 739 1988 773 2004
rect 739 -2004 773 -1988
rect 847 1988 881 2004
rect 847 -2004 881 -1988
rect 955 1988 989 2004
rect 955 -2004 989 -1988
rect 1063 1988 1097 2004
rect 1063 -2004 1097 -1988
rect 1171 1988 1205 2004
rect 1171 -2004 1205 -1988
rect 1279 1988 1313 2004
rect 1279 -2004 1313 -1988
rect -1275 -2072 -1259 -2038
rect -1225 -2072 -1209 -2038
rect -1059 -2072 -1043 -2038
rect -1009 -2072 -993 -2038
rect -843 -2072 -827 -2038
rect -793 -2072 -777 -2038
rect -627 -2072 -611 -2038
rect -577 -2072 -561 -2038
rect -411 -2072 -395 -2038
rect -361 -2072 -345 -2038
rect -195 -2072 -179 -2038
rect -145 -2072 -129 -2038
rect 21 -2072 37 -2038
rect 71 -2072 87 -2038
rect 237 -2072 253 -2038
rect 287 -2072 303 -2038
rect 453 -2072 469 -2038
rect 503 -2072 519 -2038
rect 669 -2072 685 -2038
rect 719 -2072 735 -2038
rect 885 -2072 901 -2038
rect 935 -2072 951 -2038
rect 1101 -2072 1117 -2038
rect 1151 -2072 1167 -2038
rect -1427 -2174 -1393 -2078
rect 1393 -2174 1427 -2078
<< viali >>
rect -1151 2038 -1117 2072
rect -935 2038 -901 2072
rect -719 2038 -685 2072
rect -503 2038 -469 2072
rect -287 2038 -253 2072
rect -71 2038 -37 2072
rect 145 2038 179 2072
rect 361 2038 395 2072
rect 577 2038 611 2072
rect 793 2038 827 2072
rect 1009 2038 1043 2072
rect 1225 2038 1259 2072
rect -1313 -1988 -1279 1988
rect -1205 -1988 -1171 1988
rect -1097 -1988 -1063 1988
rect -989 -1988 -955 1988
rect -881 -1988 -847 1988
rect -773 -1988 -739 1988
rect -665 -1988 -631 1988
rect -557 -1988 -523 1988
rect -449 -1988 -415 1988
rect -341 -1988 -307 1988
rect -233 -1988 -199 1988
rect -125 -1988 -91 1988
rect -17 -1988 17 1988
rect 91 -1988 125 1988
rect 199 -1988 233 1988
rect 307 -1988 341 1988
rect 415 -1988 449 1988
rect 523 -1988 557 1988
rect 631 -1988 665 1988
rect 739 -1988 773 1988
rect 847 -1988 881 1988
rect 955 -1988 989 1988
rect 1063 -1988 1097 1988
rect 1171 -1988 1205 1988
rect 1279 -1988 1313 1988
rect -1259 -2072 -1225 -2038
rect -1043 -2072 -1009 -2038
rect -827 -2072 -793 -2038
rect -611 -2072 -577 -2038
rect -395 -2072 -361 -2038
rect -179 -2072 -145 -2038
rect 37 -2072 71 -2038
rect 253 -2072 287 -2038
rect 469 -2072 503 -2038
rect 685 -2072 719 -2038
rect 901 -2072 935 -2038
rect 1117 -2072 1151 -2038
rect -1393 -2174 -1331 -2140
rect -1331 -2174 1331 -2140
rect 1331 -2174 1393 -2140
<< metal1 >>
rect -1163 2072 -1105 2078
rect -1163 2038 -1151 2072
rect -1117 2038 -1105 2072
rect -1163 2032 -1105 2038
rect -947 2072 -889 2078
rect -947 2038 -935 2072
rect -901 2038 -889 2072
rect -947 2032 -889 2038
rect -731 2072 -673 2078
rect -731 2038 -719 2072
rect -685 2038 -673 2072
rect -731 2032 -673 2038
rect -515 2072 -457 2078
rect -515 2038 -503 2072
rect -469 2038 -457 2072
rect -515 2032 -457 2038
rect -299 2072 -241 2078
rect -299 2038 -287 2072
rect -253 2038 -241 2072
rect -299 2032 -241 2038
rect -83 2072 -25 2078
rect -83 2038 -71 2072
rect -37 2038 -25 2072
rect -83 2032 -25 2038
rect 133 2072 191 2078
rect 133 2038 145 2072
rect 179 2038 191 2072
rect 133 2032 191 2038
rect 349 2072 407 2078
rect 349 2038 361 2072
rect 395 2038 407 2072
rect 349 2032 407 2038
rect 565 2072 623 2078
rect 565 2038 577 2072
rect 611 2038 623 2072
rect 565 2032 623 2038
rect 781 2072 839 2078
rect 781 2038 793 2072
rect 827 2038 839 2072
rect 781 2032 839 2038
rect 997 2072 1055 2078
rect 997 2038 1009 2072
rect 1043 2038 1055 2072
rect 997 2032 1055 2038
rect 1213 2072 1271 2078
rect 1213 2038 1225 2072
rect 1259 2038 1271 2072
rect 1213 2032 1271 2038
rect -1319 1988 -1273 2000
rect -1319 -1988 -1313 1988
rect -1279 -1988 -1273 1988
rect -1319 -2000 -1273 -1988
rect -1211 1988 -1165 2000
rect -1211 -1988 -1205 1988
rect -1171 -1988 -1165 1988
rect -1211 -2000 -1165 -1988
rect -1103 1988 -1057 2000
rect -1103 -1988 -1097 1988
rect -1063 -1988 -1057 1988
rect -1103 -2000 -1057 -1988
rect -995 1988 -949 2000
rect -995 -1988 -989 1988
rect -955 -1988 -949 1988
rect -995 -2000 -949 -1988
rect -887 1988 -841 2000
rect -887 -1988 -881 1988
rect -847 -1988 -841 1988
rect -887 -2000 -841 -1988
rect -779 1988 -733 2000
rect -779 -1988 -773 1988
rect -739 -1988 -733 1988
rect -779 -2000 -733 -1988
rect -671 1988 -625 2000
rect -671 -1988 -665 1988
rect -631 -1988 -625 1988
rect -671 -2000 -625 -1988
rect -563 1988 -517 2000
rect -563 -1988 -557 1988
rect -523 -1988 -517 1988
rect -563 -2000 -517 -1988
rect -455 1988 -409 2000
rect -455 -1988 -449 1988
rect -415 -1988 -409 1988
rect -455 -2000 -409 -1988
rect -347 1988 -301 2000
rect -347 -1988 -341 1988
rect -307 -1988 -301 1988
rect -347 -2000 -301 -1988
rect -239 1988 -193 2000
rect -239 -1988 -233 1988
rect -199 -1988 -193 1988
rect -239 -2000 -193 -1988
rect -131 1988 -85 2000
rect -131 -1988 -125 1988
rect -91 -1988 -85 1988
rect -131 -2000 -85 -1988
rect -23 1988 23 2000
rect -23 -1988 -17 1988
rect 17 -1988 23 1988
rect -23 -2000 23 -1988
rect 85 1988 131 2000
rect 85 -1988 91 1988
rect 125 -1988 131 1988
rect 85 -2000 131 -1988
rect 193 1988 239 2000
rect 193 -1988 199 1988
rect 233 -1988 239 1988
rect 193 -2000 239 -1988
rect 301 1988 347 2000
rect 301 -1988 307 1988
rect 341 -1988 347 1988
rect 301 -2000 347 -1988
rect 409 1988 455 2000
rect 409 -1988 415 1988
rect 449 -1988 455 1988
rect 409 -2000 455 -1988
rect 517 1988 563 2000
rect 517 -1988 523 1988
rect 557 -1988 563 1988
rect 517 -2000 563 -1988
rect 625 1988 671 2000
rect 625 -1988 631 1988
rect 665 -1988 671 1988
rect 625 -2000 671 -1988
rect 733 1988 779 2000
rect 733 -1988 739 1988
rect 773 -1988 779 1988
rect 733 -2000 779 -1988
rect 841 1988 887 2000
rect 841 -1988 847 1988
rect 881 -1988 887 1988
rect 841 -2000 887 -1988
rect 949 1988 995 2000
rect 949 -1988 955 1988
rect 989 -1988 995 1988
rect 949 -2000 995 -1988
rect 1057 1988 1103 2000
rect 1057 -1988 1063 1988
rect 1097 -1988 1103 1988
rect 1057 -2000 1103 -1988
rect 1165 1988 1211 2000
rect 1165 -1988 1171 1988
rect 1205 -1988 1211 1988
rect 1165 -2000 1211 -1988
rect 1273 1988 1319 2000
rect 1273 -1988 1279 1988
rect 1313 -1988 1319 1988
rect 1273 -2000 1319 -1988
rect -1271 -2038 -1213 -2032
rect -1271 -2072 -1259 -2038
rect -1225 -2072 -1213 -2038
rect -1271 -2078 -1213 -2072
rect -1055 -2038 -997 -2032
rect -1055 -2072 -1043 -2038
rect -1009 -2072 -997 -2038
rect -1055 -2078 -997 -2072
rect -839 -2038 -781 -2032
rect -839 -2072 -827 -2038
rect -793 -2072 -781 -2038
rect -839 -2078 -781 -2072
rect -623 -2038 -565 -2032
rect -623 -2072 -611 -2038
rect -577 -2072 -565 -2038
rect -623 -2078 -565 -2072
rect -407 -2038 -349 -2032
rect -407 -2072 -395 -2038
rect -361 -2072 -349 -2038
rect -407 -2078 -349 -2072
rect -191 -2038 -133 -2032
rect -191 -2072 -179 -2038
rect -145 -2072 -133 -2038
rect -191 -2078 -133 -2072
rect 25 -2038 83 -2032
rect 25 -2072 37 -2038
rect 71 -2072 83 -2038
rect 25 -2078 83 -2072
rect 241 -2038 299 -2032
rect 241 -2072 253 -2038
rect 287 -2072 299 -2038
rect 241 -2078 299 -2072
rect 457 -2038 515 -2032
rect 457 -2072 469 -2038
rect 503 -2072 515 -2038
rect 457 -2078 515 -2072
rect 673 -2038 731 -2032
rect 673 -2072 685 -2038
rect 719 -2072 731 -2038
rect 673 -2078 731 -2072
rect 889 -2038 947 -2032
rect 889 -2072 901 -2038
rect 935 -2072 947 -2038
rect 889 -2078 947 -2072
rect 1105 -2038 1163 -2032
rect 1105 -2072 1117 -2038
rect 1151 -2072 1163 -2038
rect 1105 -2078 1163 -2072
rect -1405 -2140 1405 -2134
rect -1405 -2174 -1393 -2140
rect 1393 -2174 1405 -2140
rect -1405 -2180 1405 -2174
<< properties >>
string FIXED_BBOX -1410 -2157 1410 2157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 20.0 l 0.25 m 1 nf 24 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
