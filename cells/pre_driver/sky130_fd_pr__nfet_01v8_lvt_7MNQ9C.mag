magic
tech sky130A
magscale 1 2
timestamp 1797922476
<< checkpaint >>
rect -4667 -3470 4667 3470
<< pwell >>
rect -3407 -2210 3407 2210
<< nmoslvt >>
rect -3211 -2000 -3161 2000
rect -3103 -2000 -3053 2000
rect -2995 -2000 -2945 2000
rect -2887 -2000 -2837 2000
rect -2779 -2000 -2729 2000
rect -2671 -2000 -2621 2000
rect -2563 -2000 -2513 2000
rect -2455 -2000 -2405 2000
rect -2347 -2000 -2297 2000
rect -2239 -2000 -2189 2000
rect -2131 -2000 -2081 2000
rect -2023 -2000 -1973 2000
rect -1915 -2000 -1865 2000
rect -1807 -2000 -1757 2000
rect -1699 -2000 -1649 2000
rect -1591 -2000 -1541 2000
rect -1483 -2000 -1433 2000
rect -1375 -2000 -1325 2000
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
rect 1325 -2000 1375 2000
rect 1433 -2000 1483 2000
rect 1541 -2000 1591 2000
rect 1649 -2000 1699 2000
rect 1757 -2000 1807 2000
rect 1865 -2000 1915 2000
rect 1973 -2000 2023 2000
rect 2081 -2000 2131 2000
rect 2189 -2000 2239 2000
rect 2297 -2000 2347 2000
rect 2405 -2000 2455 2000
rect 2513 -2000 2563 2000
rect 2621 -2000 2671 2000
rect 2729 -2000 2779 2000
rect 2837 -2000 2887 2000
rect 2945 -2000 2995 2000
rect 3053 -2000 3103 2000
rect 3161 -2000 3211 2000
<< ndiff >>
rect -3269 1988 -3211 2000
rect -3269 -1988 -3257 1988
rect -3223 -1988 -3211 1988
rect -3269 -2000 -3211 -1988
rect -3161 1988 -3103 2000
rect -3161 -1988 -3149 1988
rect -3115 -1988 -3103 1988
rect -3161 -2000 -3103 -1988
rect -3053 1988 -2995 2000
rect -3053 -1988 -3041 1988
rect -3007 -1988 -2995 1988
rect -3053 -2000 -2995 -1988
rect -2945 1988 -2887 2000
rect -2945 -1988 -2933 1988
rect -2899 -1988 -2887 1988
rect -2945 -2000 -2887 -1988
rect -2837 1988 -2779 2000
rect -2837 -1988 -2825 1988
rect -2791 -1988 -2779 1988
rect -2837 -2000 -2779 -1988
rect -2729 1988 -2671 2000
rect -2729 -1988 -2717 1988
rect -2683 -1988 -2671 1988
rect -2729 -2000 -2671 -1988
rect -2621 1988 -2563 2000
rect -2621 -1988 -2609 1988
rect -2575 -1988 -2563 1988
rect -2621 -2000 -2563 -1988
rect -2513 1988 -2455 2000
rect -2513 -1988 -2501 1988
rect -2467 -1988 -2455 1988
rect -2513 -2000 -2455 -1988
rect -2405 1988 -2347 2000
rect -2405 -1988 -2393 1988
rect -2359 -1988 -2347 1988
rect -2405 -2000 -2347 -1988
rect -2297 1988 -2239 2000
rect -2297 -1988 -2285 1988
rect -2251 -1988 -2239 1988
rect -2297 -2000 -2239 -1988
rect -2189 1988 -2131 2000
rect -2189 -1988 -2177 1988
rect -2143 -1988 -2131 1988
rect -2189 -2000 -2131 -1988
rect -2081 1988 -2023 2000
rect -2081 -1988 -2069 1988
rect -2035 -1988 -2023 1988
rect -2081 -2000 -2023 -1988
rect -1973 1988 -1915 2000
rect -1973 -1988 -1961 1988
rect -1927 -1988 -1915 1988
rect -1973 -2000 -1915 -1988
rect -1865 1988 -1807 2000
rect -1865 -1988 -1853 1988
rect -1819 -1988 -1807 1988
rect -1865 -2000 -1807 -1988
rect -1757 1988 -1699 2000
rect -1757 -1988 -1745 1988
rect -1711 -1988 -1699 1988
rect -1757 -2000 -1699 -1988
rect -1649 1988 -1591 2000
rect -1649 -1988 -1637 1988
rect -1603 -1988 -1591 1988
rect -1649 -2000 -1591 -1988
rect -1541 1988 -1483 2000
rect -1541 -1988 -1529 1988
rect -1495 -1988 -1483 1988
rect -1541 -2000 -1483 -1988
rect -1433 1988 -1375 2000
rect -1433 -1988 -1421 1988
rect -1387 -1988 -1375 1988
rect -1433 -2000 -1375 -1988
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
rect 1375 1988 1433 2000
rect 1375 -1988 1387 1988
rect 1421 -1988 1433 1988
rect 1375 -2000 1433 -1988
rect 1483 1988 1541 2000
rect 1483 -1988 1495 1988
rect 1529 -1988 1541 1988
rect 1483 -2000 1541 -1988
rect 1591 1988 1649 2000
rect 1591 -1988 1603 1988
rect 1637 -1988 1649 1988
rect 1591 -2000 1649 -1988
rect 1699 1988 1757 2000
rect 1699 -1988 1711 1988
rect 1745 -1988 1757 1988
rect 1699 -2000 1757 -1988
rect 1807 1988 1865 2000
rect 1807 -1988 1819 1988
rect 1853 -1988 1865 1988
rect 1807 -2000 1865 -1988
rect 1915 1988 1973 2000
rect 1915 -1988 1927 1988
rect 1961 -1988 1973 1988
rect 1915 -2000 1973 -1988
rect 2023 1988 2081 2000
rect 2023 -1988 2035 1988
rect 2069 -1988 2081 1988
rect 2023 -2000 2081 -1988
rect 2131 1988 2189 2000
rect 2131 -1988 2143 1988
rect 2177 -1988 2189 1988
rect 2131 -2000 2189 -1988
rect 2239 1988 2297 2000
rect 2239 -1988 2251 1988
rect 2285 -1988 2297 1988
rect 2239 -2000 2297 -1988
rect 2347 1988 2405 2000
rect 2347 -1988 2359 1988
rect 2393 -1988 2405 1988
rect 2347 -2000 2405 -1988
rect 2455 1988 2513 2000
rect 2455 -1988 2467 1988
rect 2501 -1988 2513 1988
rect 2455 -2000 2513 -1988
rect 2563 1988 2621 2000
rect 2563 -1988 2575 1988
rect 2609 -1988 2621 1988
rect 2563 -2000 2621 -1988
rect 2671 1988 2729 2000
rect 2671 -1988 2683 1988
rect 2717 -1988 2729 1988
rect 2671 -2000 2729 -1988
rect 2779 1988 2837 2000
rect 2779 -1988 2791 1988
rect 2825 -1988 2837 1988
rect 2779 -2000 2837 -1988
rect 2887 1988 2945 2000
rect 2887 -1988 2899 1988
rect 2933 -1988 2945 1988
rect 2887 -2000 2945 -1988
rect 2995 1988 3053 2000
rect 2995 -1988 3007 1988
rect 3041 -1988 3053 1988
rect 2995 -2000 3053 -1988
rect 3103 1988 3161 2000
rect 3103 -1988 3115 1988
rect 3149 -1988 3161 1988
rect 3103 -2000 3161 -1988
rect 3211 1988 3269 2000
rect 3211 -1988 3223 1988
rect 3257 -1988 3269 1988
rect 3211 -2000 3269 -1988
<< ndiffc >>
rect -3257 -1988 -3223 1988
rect -3149 -1988 -3115 1988
rect -3041 -1988 -3007 1988
rect -2933 -1988 -2899 1988
rect -2825 -1988 -2791 1988
rect -2717 -1988 -2683 1988
rect -2609 -1988 -2575 1988
rect -2501 -1988 -2467 1988
rect -2393 -1988 -2359 1988
rect -2285 -1988 -2251 1988
rect -2177 -1988 -2143 1988
rect -2069 -1988 -2035 1988
rect -1961 -1988 -1927 1988
rect -1853 -1988 -1819 1988
rect -1745 -1988 -1711 1988
rect -1637 -1988 -1603 1988
rect -1529 -1988 -1495 1988
rect -1421 -1988 -1387 1988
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
rect 1387 -1988 1421 1988
rect 1495 -1988 1529 1988
rect 1603 -1988 1637 1988
rect 1711 -1988 1745 1988
rect 1819 -1988 1853 1988
rect 1927 -1988 1961 1988
rect 2035 -1988 2069 1988
rect 2143 -1988 2177 1988
rect 2251 -1988 2285 1988
rect 2359 -1988 2393 1988
rect 2467 -1988 2501 1988
rect 2575 -1988 2609 1988
rect 2683 -1988 2717 1988
rect 2791 -1988 2825 1988
rect 2899 -1988 2933 1988
rect 3007 -1988 3041 1988
rect 3115 -1988 3149 1988
rect 3223 -1988 3257 1988
<< psubdiff >>
rect -3371 2140 -3275 2174
rect 3275 2140 3371 2174
rect -3371 2078 -3337 2140
rect 3337 2078 3371 2140
rect -3371 -2140 -3337 -2078
rect 3337 -2140 3371 -2078
rect -3371 -2174 -3275 -2140
rect 3275 -2174 3371 -2140
<< psubdiffcont >>
rect -3275 2140 3275 2174
rect -3371 -2078 -3337 2078
rect 3337 -2078 3371 2078
rect -3275 -2174 3275 -2140
<< poly >>
rect -3111 2072 -3045 2088
rect -3111 2038 -3095 2072
rect -3061 2038 -3045 2072
rect -3211 2000 -3161 2026
rect -3111 2022 -3045 2038
rect -2895 2072 -2829 2088
rect -2895 2038 -2879 2072
rect -2845 2038 -2829 2072
rect -3103 2000 -3053 2022
rect -2995 2000 -2945 2026
rect -2895 2022 -2829 2038
rect -2679 2072 -2613 2088
rect -2679 2038 -2663 2072
rect -2629 2038 -2613 2072
rect -2887 2000 -2837 2022
rect -2779 2000 -2729 2026
rect -2679 2022 -2613 2038
rect -2463 2072 -2397 2088
rect -2463 2038 -2447 2072
rect -2413 2038 -2397 2072
rect -2671 2000 -2621 2022
rect -2563 2000 -2513 2026
rect -2463 2022 -2397 2038
rect -2247 2072 -2181 2088
rect -2247 2038 -2231 2072
rect -2197 2038 -2181 2072
rect -2455 2000 -2405 2022
rect -2347 2000 -2297 2026
rect -2247 2022 -2181 2038
rect -2031 2072 -1965 2088
rect -2031 2038 -2015 2072
rect -1981 2038 -1965 2072
rect -2239 2000 -2189 2022
rect -2131 2000 -2081 2026
rect -2031 2022 -1965 2038
rect -1815 2072 -1749 2088
rect -1815 2038 -1799 2072
rect -1765 2038 -1749 2072
rect -2023 2000 -1973 2022
rect -1915 2000 -1865 2026
rect -1815 2022 -1749 2038
rect -1599 2072 -1533 2088
rect -1599 2038 -1583 2072
rect -1549 2038 -1533 2072
rect -1807 2000 -1757 2022
rect -1699 2000 -1649 2026
rect -1599 2022 -1533 2038
rect -1383 2072 -1317 2088
rect -1383 2038 -1367 2072
rect -1333 2038 -1317 2072
rect -1591 2000 -1541 2022
rect -1483 2000 -1433 2026
rect -1383 2022 -1317 2038
rect -1167 2072 -1101 2088
rect -1167 2038 -1151 2072
rect -1117 2038 -1101 2072
rect -1375 2000 -1325 2022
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
rect 1425 2072 1491 2088
rect 1425 2038 1441 2072
rect 1475 2038 1491 2072
rect 1217 2000 1267 2022
rect 1325 2000 1375 2026
rect 1425 2022 1491 2038
rect 1641 2072 1707 2088
rect 1641 2038 1657 2072
rect 1691 2038 1707 2072
rect 1433 2000 1483 2022
rect 1541 2000 1591 2026
rect 1641 2022 1707 2038
rect 1857 2072 1923 2088
rect 1857 2038 1873 2072
rect 1907 2038 1923 2072
rect 1649 2000 1699 2022
rect 1757 2000 1807 2026
rect 1857 2022 1923 2038
rect 2073 2072 2139 2088
rect 2073 2038 2089 2072
rect 2123 2038 2139 2072
rect 1865 2000 1915 2022
rect 1973 2000 2023 2026
rect 2073 2022 2139 2038
rect 2289 2072 2355 2088
rect 2289 2038 2305 2072
rect 2339 2038 2355 2072
rect 2081 2000 2131 2022
rect 2189 2000 2239 2026
rect 2289 2022 2355 2038
rect 2505 2072 2571 2088
rect 2505 2038 2521 2072
rect 2555 2038 2571 2072
rect 2297 2000 2347 2022
rect 2405 2000 2455 2026
rect 2505 2022 2571 2038
rect 2721 2072 2787 2088
rect 2721 2038 2737 2072
rect 2771 2038 2787 2072
rect 2513 2000 2563 2022
rect 2621 2000 2671 2026
rect 2721 2022 2787 2038
rect 2937 2072 3003 2088
rect 2937 2038 2953 2072
rect 2987 2038 3003 2072
rect 2729 2000 2779 2022
rect 2837 2000 2887 2026
rect 2937 2022 3003 2038
rect 3153 2072 3219 2088
rect 3153 2038 3169 2072
rect 3203 2038 3219 2072
rect 2945 2000 2995 2022
rect 3053 2000 3103 2026
rect 3153 2022 3219 2038
rect 3161 2000 3211 2022
rect -3211 -2022 -3161 -2000
rect -3219 -2038 -3153 -2022
rect -3103 -2026 -3053 -2000
rect -2995 -2022 -2945 -2000
rect -3219 -2072 -3203 -2038
rect -3169 -2072 -3153 -2038
rect -3219 -2088 -3153 -2072
rect -3003 -2038 -2937 -2022
rect -2887 -2026 -2837 -2000
rect -2779 -2022 -2729 -2000
rect -3003 -2072 -2987 -2038
rect -2953 -2072 -2937 -2038
rect -3003 -2088 -2937 -2072
rect -2787 -2038 -2721 -2022
rect -2671 -2026 -2621 -2000
rect -2563 -2022 -2513 -2000
rect -2787 -2072 -2771 -2038
rect -2737 -2072 -2721 -2038
rect -2787 -2088 -2721 -2072
rect -2571 -2038 -2505 -2022
rect -2455 -2026 -2405 -2000
rect -2347 -2022 -2297 -2000
rect -2571 -2072 -2555 -2038
rect -2521 -2072 -2505 -2038
rect -2571 -2088 -2505 -2072
rect -2355 -2038 -2289 -2022
rect -2239 -2026 -2189 -2000
rect -2131 -2022 -2081 -2000
rect -2355 -2072 -2339 -2038
rect -2305 -2072 -2289 -2038
rect -2355 -2088 -2289 -2072
rect -2139 -2038 -2073 -2022
rect -2023 -2026 -1973 -2000
rect -1915 -2022 -1865 -2000
rect -2139 -2072 -2123 -2038
rect -2089 -2072 -2073 -2038
rect -2139 -2088 -2073 -2072
rect -1923 -2038 -1857 -2022
rect -1807 -2026 -1757 -2000
rect -1699 -2022 -1649 -2000
rect -1923 -2072 -1907 -2038
rect -1873 -2072 -1857 -2038
rect -1923 -2088 -1857 -2072
rect -1707 -2038 -1641 -2022
rect -1591 -2026 -1541 -2000
rect -1483 -2022 -1433 -2000
rect -1707 -2072 -1691 -2038
rect -1657 -2072 -1641 -2038
rect -1707 -2088 -1641 -2072
rect -1491 -2038 -1425 -2022
rect -1375 -2026 -1325 -2000
rect -1267 -2022 -1217 -2000
rect -1491 -2072 -1475 -2038
rect -1441 -2072 -1425 -2038
rect -1491 -2088 -1425 -2072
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
rect 1325 -2022 1375 -2000
rect 1101 -2072 1117 -2038
rect 1151 -2072 1167 -2038
rect 1101 -2088 1167 -2072
rect 1317 -2038 1383 -2022
rect 1433 -2026 1483 -2000
rect 1541 -2022 1591 -2000
rect 1317 -2072 1333 -2038
rect 1367 -2072 1383 -2038
rect 1317 -2088 1383 -2072
rect 1533 -2038 1599 -2022
rect 1649 -2026 1699 -2000
rect 1757 -2022 1807 -2000
rect 1533 -2072 1549 -2038
rect 1583 -2072 1599 -2038
rect 1533 -2088 1599 -2072
rect 1749 -2038 1815 -2022
rect 1865 -2026 1915 -2000
rect 1973 -2022 2023 -2000
rect 1749 -2072 1765 -2038
rect 1799 -2072 1815 -2038
rect 1749 -2088 1815 -2072
rect 1965 -2038 2031 -2022
rect 2081 -2026 2131 -2000
rect 2189 -2022 2239 -2000
rect 1965 -2072 1981 -2038
rect 2015 -2072 2031 -2038
rect 1965 -2088 2031 -2072
rect 2181 -2038 2247 -2022
rect 2297 -2026 2347 -2000
rect 2405 -2022 2455 -2000
rect 2181 -2072 2197 -2038
rect 2231 -2072 2247 -2038
rect 2181 -2088 2247 -2072
rect 2397 -2038 2463 -2022
rect 2513 -2026 2563 -2000
rect 2621 -2022 2671 -2000
rect 2397 -2072 2413 -2038
rect 2447 -2072 2463 -2038
rect 2397 -2088 2463 -2072
rect 2613 -2038 2679 -2022
rect 2729 -2026 2779 -2000
rect 2837 -2022 2887 -2000
rect 2613 -2072 2629 -2038
rect 2663 -2072 2679 -2038
rect 2613 -2088 2679 -2072
rect 2829 -2038 2895 -2022
rect 2945 -2026 2995 -2000
rect 3053 -2022 3103 -2000
rect 2829 -2072 2845 -2038
rect 2879 -2072 2895 -2038
rect 2829 -2088 2895 -2072
rect 3045 -2038 3111 -2022
rect 3161 -2026 3211 -2000
rect 3045 -2072 3061 -2038
rect 3095 -2072 3111 -2038
rect 3045 -2088 3111 -2072
<< polycont >>
rect -3095 2038 -3061 2072
rect -2879 2038 -2845 2072
rect -2663 2038 -2629 2072
rect -2447 2038 -2413 2072
rect -2231 2038 -2197 2072
rect -2015 2038 -1981 2072
rect -1799 2038 -1765 2072
rect -1583 2038 -1549 2072
rect -1367 2038 -1333 2072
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
rect 1441 2038 1475 2072
rect 1657 2038 1691 2072
rect 1873 2038 1907 2072
rect 2089 2038 2123 2072
rect 2305 2038 2339 2072
rect 2521 2038 2555 2072
rect 2737 2038 2771 2072
rect 2953 2038 2987 2072
rect 3169 2038 3203 2072
rect -3203 -2072 -3169 -2038
rect -2987 -2072 -2953 -2038
rect -2771 -2072 -2737 -2038
rect -2555 -2072 -2521 -2038
rect -2339 -2072 -2305 -2038
rect -2123 -2072 -2089 -2038
rect -1907 -2072 -1873 -2038
rect -1691 -2072 -1657 -2038
rect -1475 -2072 -1441 -2038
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
rect 1333 -2072 1367 -2038
rect 1549 -2072 1583 -2038
rect 1765 -2072 1799 -2038
rect 1981 -2072 2015 -2038
rect 2197 -2072 2231 -2038
rect 2413 -2072 2447 -2038
rect 2629 -2072 2663 -2038
rect 2845 -2072 2879 -2038
rect 3061 -2072 3095 -2038
<< locali >>
rect -3371 2140 -3275 2174
rect 3275 2140 3371 2174
rect -3371 2078 -3337 2140
rect 3337 2078 3371 2140
rect -3111 2038 -3095 2072
rect -3061 2038 -3045 2072
rect -2895 2038 -2879 2072
rect -2845 2038 -2829 2072
rect -2679 2038 -2663 2072
rect -2629 2038 -2613 2072
rect -2463 2038 -2447 2072
rect -2413 2038 -2397 2072
rect -2247 2038 -2231 2072
rect -2197 2038 -2181 2072
rect -2031 2038 -2015 2072
rect -1981 2038 -1965 2072
rect -1815 2038 -1799 2072
rect -1765 2038 -1749 2072
rect -1599 2038 -1583 2072
rect -1549 2038 -1533 2072
rect -1383 2038 -1367 2072
rect -1333 2038 -1317 2072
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
rect 1425 2038 1441 2072
rect 1475 2038 1491 2072
rect 1641 2038 1657 2072
rect 1691 2038 1707 2072
rect 1857 2038 1873 2072
rect 1907 2038 1923 2072
rect 2073 2038 2089 2072
rect 2123 2038 2139 2072
rect 2289 2038 2305 2072
rect 2339 2038 2355 2072
rect 2505 2038 2521 2072
rect 2555 2038 2571 2072
rect 2721 2038 2737 2072
rect 2771 2038 2787 2072
rect 2937 2038 2953 2072
rect 2987 2038 3003 2072
rect 3153 2038 3169 2072
rect 3203 2038 3219 2072
rect -3257 1988 -3223 2004
rect -3257 -2004 -3223 -1988
rect -3149 1988 -3115 2004
rect -3149 -2004 -3115 -1988
rect -3041 1988 -3007 2004
rect -3041 -2004 -3007 -1988
rect -2933 1988 -2899 2004
rect -2933 -2004 -2899 -1988
rect -2825 1988 -2791 2004
rect -2825 -2004 -2791 -1988
rect -2717 1988 -2683 2004
rect -2717 -2004 -2683 -1988
rect -2609 1988 -2575 2004
rect -2609 -2004 -2575 -1988
rect -2501 1988 -2467 2004
rect -2501 -2004 -2467 -1988
rect -2393 1988 -2359 2004
rect -2393 -2004 -2359 -1988
rect -2285 1988 -2251 2004
rect -2285 -2004 -2251 -1988
rect -2177 1988 -2143 2004
rect -2177 -2004 -2143 -1988
rect -2069 1988 -2035 2004
rect -2069 -2004 -2035 -1988
rect -1961 1988 -1927 2004
rect -1961 -2004 -1927 -1988
rect -1853 1988 -1819 2004
rect -1853 -2004 -1819 -1988
rect -1745 1988 -1711 2004
rect -1745 -2004 -1711 -1988
rect -1637 1988 -1603 2004
rect -1637 -2004 -1603 -1988
rect -1529 1988 -1495 2004
rect -1529 -2004 -1495 -1988
rect -1421 1988 -1387 2004
rect -1421 -2004 -1387 -1988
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
rect 1387 1988 1421 2004
rect 1387 -2004 1421 -1988
rect 1495 1988 1529 2004
rect 1495 -2004 1529 -1988
rect 1603 1988 1637 2004
rect 1603 -2004 1637 -1988
rect 1711 1988 1745 2004
rect 1711 -2004 1745 -1988
rect 1819 1988 1853 2004
rect 1819 -2004 1853 -1988
rect 1927 1988 1961 2004
rect 1927 -2004 1961 -1988
rect 2035 1988 2069 2004
rect 2035 -2004 2069 -1988
rect 2143 1988 2177 2004
rect 2143 -2004 2177 -1988
rect 2251 1988 2285 2004
rect 2251 -2004 2285 -1988
rect 2359 1988 2393 2004
rect 2359 -2004 2393 -1988
rect 2467 1988 2501 2004
rect 2467 -2004 2501 -1988
rect 2575 1988 2609 2004
rect 2575 -2004 2609 -1988
rect 2683 1988 2717 2004
rect 2683 -2004 2717 -1988
rect 2791 1988 2825 2004
rect 2791 -2004 2825 -1988
rect 2899 1988 2933 2004
rect 2899 -2004 2933 -1988
rect 3007 1988 3041 2004
rect 3007 -2004 3041 -1988
rect 3115 1988 3149 2004
rect 3115 -2004 3149 -1988
rect 3223 1988 3257 2004
rect 3223 -2004 3257 -1988
rect -3219 -2072 -3203 -2038
rect -3169 -2072 -3153 -2038
rect -3003 -2072 -2987 -2038
rect -2953 -2072 -2937 -2038
rect -2787 -2072 -2771 -2038
rect -2737 -2072 -2721 -2038
rect -2571 -2072 -2555 -2038
rect -2521 -2072 -2505 -2038
rect -2355 -2072 -2339 -2038
rect -2305 -2072 -2289 -2038
rect -2139 -2072 -2123 -2038
rect -2089 -2072 -2073 -2038
rect -1923 -2072 -1907 -2038
rect -1873 -2072 -1857 -2038
rect -1707 -2072 -1691 -2038
rect -1657 -2072 -1641 -2038
rect -1491 -2072 -1475 -2038
rect -1441 -2072 -1425 -2038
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
rect 1317 -2072 1333 -2038
rect 1367 -2072 1383 -2038
rect 1533 -2072 1549 -2038
rect 1583 -2072 1599 -2038
rect 1749 -2072 1765 -2038
rect 1799 -2072 1815 -2038
rect 1965 -2072 1981 -2038
rect 2015 -2072 2031 -2038
rect 2181 -2072 2197 -2038
rect 2231 -2072 2247 -2038
rect 2397 -2072 2413 -2038
rect 2447 -2072 2463 -2038
rect 2613 -2072 2629 -2038
rect 2663 -2072 2679 -2038
rect 2829 -2072 2845 -2038
rect 2879 -2072 2895 -2038
rect 3045 -2072 3061 -2038
rect 3095 -2072 3111 -2038
rect -3371 -2174 -3337 -2078
rect 3337 -2174 3371 -2078
<< viali >>
rect -3095 2038 -3061 2072
rect -2879 2038 -2845 2072
rect -2663 2038 -2629 2072
rect -2447 2038 -2413 2072
rect -2231 2038 -2197 2072
rect -2015 2038 -1981 2072
rect -1799 2038 -1765 2072
rect -1583 2038 -1549 2072
rect -1367 2038 -1333 2072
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
rect 1441 2038 1475 2072
rect 1657 2038 1691 2072
rect 1873 2038 1907 2072
rect 2089 2038 2123 2072
rect 2305 2038 2339 2072
rect 2521 2038 2555 2072
rect 2737 2038 2771 2072
rect 2953 2038 2987 2072
rect 3169 2038 3203 2072
rect -3257 -1988 -3223 1988
rect -3149 -1988 -3115 1988
rect -3041 -1988 -3007 1988
rect -2933 -1988 -2899 1988
rect -2825 -1988 -2791 1988
rect -2717 -1988 -2683 1988
rect -2609 -1988 -2575 1988
rect -2501 -1988 -2467 1988
rect -2393 -1988 -2359 1988
rect -2285 -1988 -2251 1988
rect -2177 -1988 -2143 1988
rect -2069 -1988 -2035 1988
rect -1961 -1988 -1927 1988
rect -1853 -1988 -1819 1988
rect -1745 -1988 -1711 1988
rect -1637 -1988 -1603 1988
rect -1529 -1988 -1495 1988
rect -1421 -1988 -1387 1988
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
rect 1387 -1988 1421 1988
rect 1495 -1988 1529 1988
rect 1603 -1988 1637 1988
rect 1711 -1988 1745 1988
rect 1819 -1988 1853 1988
rect 1927 -1988 1961 1988
rect 2035 -1988 2069 1988
rect 2143 -1988 2177 1988
rect 2251 -1988 2285 1988
rect 2359 -1988 2393 1988
rect 2467 -1988 2501 1988
rect 2575 -1988 2609 1988
rect 2683 -1988 2717 1988
rect 2791 -1988 2825 1988
rect 2899 -1988 2933 1988
rect 3007 -1988 3041 1988
rect 3115 -1988 3149 1988
rect 3223 -1988 3257 1988
rect -3203 -2072 -3169 -2038
rect -2987 -2072 -2953 -2038
rect -2771 -2072 -2737 -2038
rect -2555 -2072 -2521 -2038
rect -2339 -2072 -2305 -2038
rect -2123 -2072 -2089 -2038
rect -1907 -2072 -1873 -2038
rect -1691 -2072 -1657 -2038
rect -1475 -2072 -1441 -2038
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
rect 1333 -2072 1367 -2038
rect 1549 -2072 1583 -2038
rect 1765 -2072 1799 -2038
rect 1981 -2072 2015 -2038
rect 2197 -2072 2231 -2038
rect 2413 -2072 2447 -2038
rect 2629 -2072 2663 -2038
rect 2845 -2072 2879 -2038
rect 3061 -2072 3095 -2038
rect -3337 -2174 -3275 -2140
rect -3275 -2174 3275 -2140
rect 3275 -2174 3337 -2140
<< metal1 >>
rect -3107 2072 -3049 2078
rect -3107 2038 -3095 2072
rect -3061 2038 -3049 2072
rect -3107 2032 -3049 2038
rect -2891 2072 -2833 2078
rect -2891 2038 -2879 2072
rect -2845 2038 -2833 2072
rect -2891 2032 -2833 2038
rect -2675 2072 -2617 2078
rect -2675 2038 -2663 2072
rect -2629 2038 -2617 2072
rect -2675 2032 -2617 2038
rect -2459 2072 -2401 2078
rect -2459 2038 -2447 2072
rect -2413 2038 -2401 2072
rect -2459 2032 -2401 2038
rect -2243 2072 -2185 2078
rect -2243 2038 -2231 2072
rect -2197 2038 -2185 2072
rect -2243 2032 -2185 2038
rect -2027 2072 -1969 2078
rect -2027 2038 -2015 2072
rect -1981 2038 -1969 2072
rect -2027 2032 -1969 2038
rect -1811 2072 -1753 2078
rect -1811 2038 -1799 2072
rect -1765 2038 -1753 2072
rect -1811 2032 -1753 2038
rect -1595 2072 -1537 2078
rect -1595 2038 -1583 2072
rect -1549 2038 -1537 2072
rect -1595 2032 -1537 2038
rect -1379 2072 -1321 2078
rect -1379 2038 -1367 2072
rect -1333 2038 -1321 2072
rect -1379 2032 -1321 2038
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
rect 1429 2072 1487 2078
rect 1429 2038 1441 2072
rect 1475 2038 1487 2072
rect 1429 2032 1487 2038
rect 1645 2072 1703 2078
rect 1645 2038 1657 2072
rect 1691 2038 1703 2072
rect 1645 2032 1703 2038
rect 1861 2072 1919 2078
rect 1861 2038 1873 2072
rect 1907 2038 1919 2072
rect 1861 2032 1919 2038
rect 2077 2072 2135 2078
rect 2077 2038 2089 2072
rect 2123 2038 2135 2072
rect 2077 2032 2135 2038
rect 2293 2072 2351 2078
rect 2293 2038 2305 2072
rect 2339 2038 2351 2072
rect 2293 2032 2351 2038
rect 2509 2072 2567 2078
rect 2509 2038 2521 2072
rect 2555 2038 2567 2072
rect 2509 2032 2567 2038
rect 2725 2072 2783 2078
rect 2725 2038 2737 2072
rect 2771 2038 2783 2072
rect 2725 2032 2783 2038
rect 2941 2072 2999 2078
rect 2941 2038 2953 2072
rect 2987 2038 2999 2072
rect 2941 2032 2999 2038
rect 3157 2072 3215 2078
rect 3157 2038 3169 2072
rect 3203 2038 3215 2072
rect 3157 2032 3215 2038
rect -3263 1988 -3217 2000
rect -3263 -1988 -3257 1988
rect -3223 -1988 -3217 1988
rect -3263 -2000 -3217 -1988
rect -3155 1988 -3109 2000
rect -3155 -1988 -3149 1988
rect -3115 -1988 -3109 1988
rect -3155 -2000 -3109 -1988
rect -3047 1988 -3001 2000
rect -3047 -1988 -3041 1988
rect -3007 -1988 -3001 1988
rect -3047 -2000 -3001 -1988
rect -2939 1988 -2893 2000
rect -2939 -1988 -2933 1988
rect -2899 -1988 -2893 1988
rect -2939 -2000 -2893 -1988
rect -2831 1988 -2785 2000
rect -2831 -1988 -2825 1988
rect -2791 -1988 -2785 1988
rect -2831 -2000 -2785 -1988
rect -2723 1988 -2677 2000
rect -2723 -1988 -2717 1988
rect -2683 -1988 -2677 1988
rect -2723 -2000 -2677 -1988
rect -2615 1988 -2569 2000
rect -2615 -1988 -2609 1988
rect -2575 -1988 -2569 1988
rect -2615 -2000 -2569 -1988
rect -2507 1988 -2461 2000
rect -2507 -1988 -2501 1988
rect -2467 -1988 -2461 1988
rect -2507 -2000 -2461 -1988
rect -2399 1988 -2353 2000
rect -2399 -1988 -2393 1988
rect -2359 -1988 -2353 1988
rect -2399 -2000 -2353 -1988
rect -2291 1988 -2245 2000
rect -2291 -1988 -2285 1988
rect -2251 -1988 -2245 1988
rect -2291 -2000 -2245 -1988
rect -2183 1988 -2137 2000
rect -2183 -1988 -2177 1988
rect -2143 -1988 -2137 1988
rect -2183 -2000 -2137 -1988
rect -2075 1988 -2029 2000
rect -2075 -1988 -2069 1988
rect -2035 -1988 -2029 1988
rect -2075 -2000 -2029 -1988
rect -1967 1988 -1921 2000
rect -1967 -1988 -1961 1988
rect -1927 -1988 -1921 1988
rect -1967 -2000 -1921 -1988
rect -1859 1988 -1813 2000
rect -1859 -1988 -1853 1988
rect -1819 -1988 -1813 1988
rect -1859 -2000 -1813 -1988
rect -1751 1988 -1705 2000
rect -1751 -1988 -1745 1988
rect -1711 -1988 -1705 1988
rect -1751 -2000 -1705 -1988
rect -1643 1988 -1597 2000
rect -1643 -1988 -1637 1988
rect -1603 -1988 -1597 1988
rect -1643 -2000 -1597 -1988
rect -1535 1988 -1489 2000
rect -1535 -1988 -1529 1988
rect -1495 -1988 -1489 1988
rect -1535 -2000 -1489 -1988
rect -1427 1988 -1381 2000
rect -1427 -1988 -1421 1988
rect -1387 -1988 -1381 1988
rect -1427 -2000 -1381 -1988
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
rect 1381 1988 1427 2000
rect 1381 -1988 1387 1988
rect 1421 -1988 1427 1988
rect 1381 -2000 1427 -1988
rect 1489 1988 1535 2000
rect 1489 -1988 1495 1988
rect 1529 -1988 1535 1988
rect 1489 -2000 1535 -1988
rect 1597 1988 1643 2000
rect 1597 -1988 1603 1988
rect 1637 -1988 1643 1988
rect 1597 -2000 1643 -1988
rect 1705 1988 1751 2000
rect 1705 -1988 1711 1988
rect 1745 -1988 1751 1988
rect 1705 -2000 1751 -1988
rect 1813 1988 1859 2000
rect 1813 -1988 1819 1988
rect 1853 -1988 1859 1988
rect 1813 -2000 1859 -1988
rect 1921 1988 1967 2000
rect 1921 -1988 1927 1988
rect 1961 -1988 1967 1988
rect 1921 -2000 1967 -1988
rect 2029 1988 2075 2000
rect 2029 -1988 2035 1988
rect 2069 -1988 2075 1988
rect 2029 -2000 2075 -1988
rect 2137 1988 2183 2000
rect 2137 -1988 2143 1988
rect 2177 -1988 2183 1988
rect 2137 -2000 2183 -1988
rect 2245 1988 2291 2000
rect 2245 -1988 2251 1988
rect 2285 -1988 2291 1988
rect 2245 -2000 2291 -1988
rect 2353 1988 2399 2000
rect 2353 -1988 2359 1988
rect 2393 -1988 2399 1988
rect 2353 -2000 2399 -1988
rect 2461 1988 2507 2000
rect 2461 -1988 2467 1988
rect 2501 -1988 2507 1988
rect 2461 -2000 2507 -1988
rect 2569 1988 2615 2000
rect 2569 -1988 2575 1988
rect 2609 -1988 2615 1988
rect 2569 -2000 2615 -1988
rect 2677 1988 2723 2000
rect 2677 -1988 2683 1988
rect 2717 -1988 2723 1988
rect 2677 -2000 2723 -1988
rect 2785 1988 2831 2000
rect 2785 -1988 2791 1988
rect 2825 -1988 2831 1988
rect 2785 -2000 2831 -1988
rect 2893 1988 2939 2000
rect 2893 -1988 2899 1988
rect 2933 -1988 2939 1988
rect 2893 -2000 2939 -1988
rect 3001 1988 3047 2000
rect 3001 -1988 3007 1988
rect 3041 -1988 3047 1988
rect 3001 -2000 3047 -1988
rect 3109 1988 3155 2000
rect 3109 -1988 3115 1988
rect 3149 -1988 3155 1988
rect 3109 -2000 3155 -1988
rect 3217 1988 3263 2000
rect 3217 -1988 3223 1988
rect 3257 -1988 3263 1988
rect 3217 -2000 3263 -1988
rect -3215 -2038 -3157 -2032
rect -3215 -2072 -3203 -2038
rect -3169 -2072 -3157 -2038
rect -3215 -2078 -3157 -2072
rect -2999 -2038 -2941 -2032
rect -2999 -2072 -2987 -2038
rect -2953 -2072 -2941 -2038
rect -2999 -2078 -2941 -2072
rect -2783 -2038 -2725 -2032
rect -2783 -2072 -2771 -2038
rect -2737 -2072 -2725 -2038
rect -2783 -2078 -2725 -2072
rect -2567 -2038 -2509 -2032
rect -2567 -2072 -2555 -2038
rect -2521 -2072 -2509 -2038
rect -2567 -2078 -2509 -2072
rect -2351 -2038 -2293 -2032
rect -2351 -2072 -2339 -2038
rect -2305 -2072 -2293 -2038
rect -2351 -2078 -2293 -2072
rect -2135 -2038 -2077 -2032
rect -2135 -2072 -2123 -2038
rect -2089 -2072 -2077 -2038
rect -2135 -2078 -2077 -2072
rect -1919 -2038 -1861 -2032
rect -1919 -2072 -1907 -2038
rect -1873 -2072 -1861 -2038
rect -1919 -2078 -1861 -2072
rect -1703 -2038 -1645 -2032
rect -1703 -2072 -1691 -2038
rect -1657 -2072 -1645 -2038
rect -1703 -2078 -1645 -2072
rect -1487 -2038 -1429 -2032
rect -1487 -2072 -1475 -2038
rect -1441 -2072 -1429 -2038
rect -1487 -2078 -1429 -2072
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
rect 1321 -2038 1379 -2032
rect 1321 -2072 1333 -2038
rect 1367 -2072 1379 -2038
rect 1321 -2078 1379 -2072
rect 1537 -2038 1595 -2032
rect 1537 -2072 1549 -2038
rect 1583 -2072 1595 -2038
rect 1537 -2078 1595 -2072
rect 1753 -2038 1811 -2032
rect 1753 -2072 1765 -2038
rect 1799 -2072 1811 -2038
rect 1753 -2078 1811 -2072
rect 1969 -2038 2027 -2032
rect 1969 -2072 1981 -2038
rect 2015 -2072 2027 -2038
rect 1969 -2078 2027 -2072
rect 2185 -2038 2243 -2032
rect 2185 -2072 2197 -2038
rect 2231 -2072 2243 -2038
rect 2185 -2078 2243 -2072
rect 2401 -2038 2459 -2032
rect 2401 -2072 2413 -2038
rect 2447 -2072 2459 -2038
rect 2401 -2078 2459 -2072
rect 2617 -2038 2675 -2032
rect 2617 -2072 2629 -2038
rect 2663 -2072 2675 -2038
rect 2617 -2078 2675 -2072
rect 2833 -2038 2891 -2032
rect 2833 -2072 2845 -2038
rect 2879 -2072 2891 -2038
rect 2833 -2078 2891 -2072
rect 3049 -2038 3107 -2032
rect 3049 -2072 3061 -2038
rect 3095 -2072 3107 -2038
rect 3049 -2078 3107 -2072
rect -3349 -2140 3349 -2134
rect -3349 -2174 -3337 -2140
rect 3337 -2174 3349 -2140
rect -3349 -2180 3349 -2174
<< properties >>
string FIXED_BBOX -3354 -2157 3354 2157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 20.0 l 0.25 m 1 nf 60 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
