magic
tech sky130A
magscale 1 2
timestamp 1797409430
<< checkpaint >>
rect -5219 -3470 5219 3470
<< pwell >>
rect -3959 -2210 3959 2210
<< nmoslvt >>
rect -3763 -2000 -3663 2000
rect -3605 -2000 -3505 2000
rect -3447 -2000 -3347 2000
rect -3289 -2000 -3189 2000
rect -3131 -2000 -3031 2000
rect -2973 -2000 -2873 2000
rect -2815 -2000 -2715 2000
rect -2657 -2000 -2557 2000
rect -2499 -2000 -2399 2000
rect -2341 -2000 -2241 2000
rect -2183 -2000 -2083 2000
rect -2025 -2000 -1925 2000
rect -1867 -2000 -1767 2000
rect -1709 -2000 -1609 2000
rect -1551 -2000 -1451 2000
rect -1393 -2000 -1293 2000
rect -1235 -2000 -1135 2000
rect -1077 -2000 -977 2000
rect -919 -2000 -819 2000
rect -761 -2000 -661 2000
rect -603 -2000 -503 2000
rect -445 -2000 -345 2000
rect -287 -2000 -187 2000
rect -129 -2000 -29 2000
rect 29 -2000 129 2000
rect 187 -2000 287 2000
rect 345 -2000 445 2000
rect 503 -2000 603 2000
rect 661 -2000 761 2000
rect 819 -2000 919 2000
rect 977 -2000 1077 2000
rect 1135 -2000 1235 2000
rect 1293 -2000 1393 2000
rect 1451 -2000 1551 2000
rect 1609 -2000 1709 2000
rect 1767 -2000 1867 2000
rect 1925 -2000 2025 2000
rect 2083 -2000 2183 2000
rect 2241 -2000 2341 2000
rect 2399 -2000 2499 2000
rect 2557 -2000 2657 2000
rect 2715 -2000 2815 2000
rect 2873 -2000 2973 2000
rect 3031 -2000 3131 2000
rect 3189 -2000 3289 2000
rect 3347 -2000 3447 2000
rect 3505 -2000 3605 2000
rect 3663 -2000 3763 2000
<< ndiff >>
rect -3821 1988 -3763 2000
rect -3821 -1988 -3809 1988
rect -3775 -1988 -3763 1988
rect -3821 -2000 -3763 -1988
rect -3663 1988 -3605 2000
rect -3663 -1988 -3651 1988
rect -3617 -1988 -3605 1988
rect -3663 -2000 -3605 -1988
rect -3505 1988 -3447 2000
rect -3505 -1988 -3493 1988
rect -3459 -1988 -3447 1988
rect -3505 -2000 -3447 -1988
rect -3347 1988 -3289 2000
rect -3347 -1988 -3335 1988
rect -3301 -1988 -3289 1988
rect -3347 -2000 -3289 -1988
rect -3189 1988 -3131 2000
rect -3189 -1988 -3177 1988
rect -3143 -1988 -3131 1988
rect -3189 -2000 -3131 -1988
rect -3031 1988 -2973 2000
rect -3031 -1988 -3019 1988
rect -2985 -1988 -2973 1988
rect -3031 -2000 -2973 -1988
rect -2873 1988 -2815 2000
rect -2873 -1988 -2861 1988
rect -2827 -1988 -2815 1988
rect -2873 -2000 -2815 -1988
rect -2715 1988 -2657 2000
rect -2715 -1988 -2703 1988
rect -2669 -1988 -2657 1988
rect -2715 -2000 -2657 -1988
rect -2557 1988 -2499 2000
rect -2557 -1988 -2545 1988
rect -2511 -1988 -2499 1988
rect -2557 -2000 -2499 -1988
rect -2399 1988 -2341 2000
rect -2399 -1988 -2387 1988
rect -2353 -1988 -2341 1988
rect -2399 -2000 -2341 -1988
rect -2241 1988 -2183 2000
rect -2241 -1988 -2229 1988
rect -2195 -1988 -2183 1988
rect -2241 -2000 -2183 -1988
rect -2083 1988 -2025 2000
rect -2083 -1988 -2071 1988
rect -2037 -1988 -2025 1988
rect -2083 -2000 -2025 -1988
rect -1925 1988 -1867 2000
rect -1925 -1988 -1913 1988
rect -1879 -1988 -1867 1988
rect -1925 -2000 -1867 -1988
rect -1767 1988 -1709 2000
rect -1767 -1988 -1755 1988
rect -1721 -1988 -1709 1988
rect -1767 -2000 -1709 -1988
rect -1609 1988 -1551 2000
rect -1609 -1988 -1597 1988
rect -1563 -1988 -1551 1988
rect -1609 -2000 -1551 -1988
rect -1451 1988 -1393 2000
rect -1451 -1988 -1439 1988
rect -1405 -1988 -1393 1988
rect -1451 -2000 -1393 -1988
rect -1293 1988 -1235 2000
rect -1293 -1988 -1281 1988
rect -1247 -1988 -1235 1988
rect -1293 -2000 -1235 -1988
rect -1135 1988 -1077 2000
rect -1135 -1988 -1123 1988
rect -1089 -1988 -1077 1988
rect -1135 -2000 -1077 -1988
rect -977 1988 -919 2000
rect -977 -1988 -965 1988
rect -931 -1988 -919 1988
rect -977 -2000 -919 -1988
rect -819 1988 -761 2000
rect -819 -1988 -807 1988
rect -773 -1988 -761 1988
rect -819 -2000 -761 -1988
rect -661 1988 -603 2000
rect -661 -1988 -649 1988
rect -615 -1988 -603 1988
rect -661 -2000 -603 -1988
rect -503 1988 -445 2000
rect -503 -1988 -491 1988
rect -457 -1988 -445 1988
rect -503 -2000 -445 -1988
rect -345 1988 -287 2000
rect -345 -1988 -333 1988
rect -299 -1988 -287 1988
rect -345 -2000 -287 -1988
rect -187 1988 -129 2000
rect -187 -1988 -175 1988
rect -141 -1988 -129 1988
rect -187 -2000 -129 -1988
rect -29 1988 29 2000
rect -29 -1988 -17 1988
rect 17 -1988 29 1988
rect -29 -2000 29 -1988
rect 129 1988 187 2000
rect 129 -1988 141 1988
rect 175 -1988 187 1988
rect 129 -2000 187 -1988
rect 287 1988 345 2000
rect 287 -1988 299 1988
rect 333 -1988 345 1988
rect 287 -2000 345 -1988
rect 445 1988 503 2000
rect 445 -1988 457 1988
rect 491 -1988 503 1988
rect 445 -2000 503 -1988
rect 603 1988 661 2000
rect 603 -1988 615 1988
rect 649 -1988 661 1988
rect 603 -2000 661 -1988
rect 761 1988 819 2000
rect 761 -1988 773 1988
rect 807 -1988 819 1988
rect 761 -2000 819 -1988
rect 919 1988 977 2000
rect 919 -1988 931 1988
rect 965 -1988 977 1988
rect 919 -2000 977 -1988
rect 1077 1988 1135 2000
rect 1077 -1988 1089 1988
rect 1123 -1988 1135 1988
rect 1077 -2000 1135 -1988
rect 1235 1988 1293 2000
rect 1235 -1988 1247 1988
rect 1281 -1988 1293 1988
rect 1235 -2000 1293 -1988
rect 1393 1988 1451 2000
rect 1393 -1988 1405 1988
rect 1439 -1988 1451 1988
rect 1393 -2000 1451 -1988
rect 1551 1988 1609 2000
rect 1551 -1988 1563 1988
rect 1597 -1988 1609 1988
rect 1551 -2000 1609 -1988
rect 1709 1988 1767 2000
rect 1709 -1988 1721 1988
rect 1755 -1988 1767 1988
rect 1709 -2000 1767 -1988
rect 1867 1988 1925 2000
rect 1867 -1988 1879 1988
rect 1913 -1988 1925 1988
rect 1867 -2000 1925 -1988
rect 2025 1988 2083 2000
rect 2025 -1988 2037 1988
rect 2071 -1988 2083 1988
rect 2025 -2000 2083 -1988
rect 2183 1988 2241 2000
rect 2183 -1988 2195 1988
rect 2229 -1988 2241 1988
rect 2183 -2000 2241 -1988
rect 2341 1988 2399 2000
rect 2341 -1988 2353 1988
rect 2387 -1988 2399 1988
rect 2341 -2000 2399 -1988
rect 2499 1988 2557 2000
rect 2499 -1988 2511 1988
rect 2545 -1988 2557 1988
rect 2499 -2000 2557 -1988
rect 2657 1988 2715 2000
rect 2657 -1988 2669 1988
rect 2703 -1988 2715 1988
rect 2657 -2000 2715 -1988
rect 2815 1988 2873 2000
rect 2815 -1988 2827 1988
rect 2861 -1988 2873 1988
rect 2815 -2000 2873 -1988
rect 2973 1988 3031 2000
rect 2973 -1988 2985 1988
rect 3019 -1988 3031 1988
rect 2973 -2000 3031 -1988
rect 3131 1988 3189 2000
rect 3131 -1988 3143 1988
rect 3177 -1988 3189 1988
rect 3131 -2000 3189 -1988
rect 3289 1988 3347 2000
rect 3289 -1988 3301 1988
rect 3335 -1988 3347 1988
rect 3289 -2000 3347 -1988
rect 3447 1988 3505 2000
rect 3447 -1988 3459 1988
rect 3493 -1988 3505 1988
rect 3447 -2000 3505 -1988
rect 3605 1988 3663 2000
rect 3605 -1988 3617 1988
rect 3651 -1988 3663 1988
rect 3605 -2000 3663 -1988
rect 3763 1988 3821 2000
rect 3763 -1988 3775 1988
rect 3809 -1988 3821 1988
rect 3763 -2000 3821 -1988
<< ndiffc >>
rect -3809 -1988 -3775 1988
rect -3651 -1988 -3617 1988
rect -3493 -1988 -3459 1988
rect -3335 -1988 -3301 1988
rect -3177 -1988 -3143 1988
rect -3019 -1988 -2985 1988
rect -2861 -1988 -2827 1988
rect -2703 -1988 -2669 1988
rect -2545 -1988 -2511 1988
rect -2387 -1988 -2353 1988
rect -2229 -1988 -2195 1988
rect -2071 -1988 -2037 1988
rect -1913 -1988 -1879 1988
rect -1755 -1988 -1721 1988
rect -1597 -1988 -1563 1988
rect -1439 -1988 -1405 1988
rect -1281 -1988 -1247 1988
rect -1123 -1988 -1089 1988
rect -965 -1988 -931 1988
rect -807 -1988 -773 1988
rect -649 -1988 -615 1988
rect -491 -1988 -457 1988
rect -333 -1988 -299 1988
rect -175 -1988 -141 1988
rect -17 -1988 17 1988
rect 141 -1988 175 1988
rect 299 -1988 333 1988
rect 457 -1988 491 1988
rect 615 -1988 649 1988
rect 773 -1988 807 1988
rect 931 -1988 965 1988
rect 1089 -1988 1123 1988
rect 1247 -1988 1281 1988
rect 1405 -1988 1439 1988
rect 1563 -1988 1597 1988
rect 1721 -1988 1755 1988
rect 1879 -1988 1913 1988
rect 2037 -1988 2071 1988
rect 2195 -1988 2229 1988
rect 2353 -1988 2387 1988
rect 2511 -1988 2545 1988
rect 2669 -1988 2703 1988
rect 2827 -1988 2861 1988
rect 2985 -1988 3019 1988
rect 3143 -1988 3177 1988
rect 3301 -1988 3335 1988
rect 3459 -1988 3493 1988
rect 3617 -1988 3651 1988
rect 3775 -1988 3809 1988
<< psubdiff >>
rect -3923 2140 -3827 2174
rect 3827 2140 3923 2174
rect -3923 2078 -3889 2140
rect 3889 2078 3923 2140
rect -3923 -2140 -3889 -2078
rect 3889 -2140 3923 -2078
rect -3923 -2174 -3827 -2140
rect 3827 -2174 3923 -2140
<< psubdiffcont >>
rect -3827 2140 3827 2174
rect -3923 -2078 -3889 2078
rect 3889 -2078 3923 2078
rect -3827 -2174 3827 -2140
<< poly >>
rect -3763 2072 -3663 2088
rect -3763 2038 -3747 2072
rect -3679 2038 -3663 2072
rect -3763 2000 -3663 2038
rect -3605 2072 -3505 2088
rect -3605 2038 -3589 2072
rect -3521 2038 -3505 2072
rect -3605 2000 -3505 2038
rect -3447 2072 -3347 2088
rect -3447 2038 -3431 2072
rect -3363 2038 -3347 2072
rect -3447 2000 -3347 2038
rect -3289 2072 -3189 2088
rect -3289 2038 -3273 2072
rect -3205 2038 -3189 2072
rect -3289 2000 -3189 2038
rect -3131 2072 -3031 2088
rect -3131 2038 -3115 2072
rect -3047 2038 -3031 2072
rect -3131 2000 -3031 2038
rect -2973 2072 -2873 2088
rect -2973 2038 -2957 2072
rect -2889 2038 -2873 2072
rect -2973 2000 -2873 2038
rect -2815 2072 -2715 2088
rect -2815 2038 -2799 2072
rect -2731 2038 -2715 2072
rect -2815 2000 -2715 2038
rect -2657 2072 -2557 2088
rect -2657 2038 -2641 2072
rect -2573 2038 -2557 2072
rect -2657 2000 -2557 2038
rect -2499 2072 -2399 2088
rect -2499 2038 -2483 2072
rect -2415 2038 -2399 2072
rect -2499 2000 -2399 2038
rect -2341 2072 -2241 2088
rect -2341 2038 -2325 2072
rect -2257 2038 -2241 2072
rect -2341 2000 -2241 2038
rect -2183 2072 -2083 2088
rect -2183 2038 -2167 2072
rect -2099 2038 -2083 2072
rect -2183 2000 -2083 2038
rect -2025 2072 -1925 2088
rect -2025 2038 -2009 2072
rect -1941 2038 -1925 2072
rect -2025 2000 -1925 2038
rect -1867 2072 -1767 2088
rect -1867 2038 -1851 2072
rect -1783 2038 -1767 2072
rect -1867 2000 -1767 2038
rect -1709 2072 -1609 2088
rect -1709 2038 -1693 2072
rect -1625 2038 -1609 2072
rect -1709 2000 -1609 2038
rect -1551 2072 -1451 2088
rect -1551 2038 -1535 2072
rect -1467 2038 -1451 2072
rect -1551 2000 -1451 2038
rect -1393 2072 -1293 2088
rect -1393 2038 -1377 2072
rect -1309 2038 -1293 2072
rect -1393 2000 -1293 2038
rect -1235 2072 -1135 2088
rect -1235 2038 -1219 2072
rect -1151 2038 -1135 2072
rect -1235 2000 -1135 2038
rect -1077 2072 -977 2088
rect -1077 2038 -1061 2072
rect -993 2038 -977 2072
rect -1077 2000 -977 2038
rect -919 2072 -819 2088
rect -919 2038 -903 2072
rect -835 2038 -819 2072
rect -919 2000 -819 2038
rect -761 2072 -661 2088
rect -761 2038 -745 2072
rect -677 2038 -661 2072
rect -761 2000 -661 2038
rect -603 2072 -503 2088
rect -603 2038 -587 2072
rect -519 2038 -503 2072
rect -603 2000 -503 2038
rect -445 2072 -345 2088
rect -445 2038 -429 2072
rect -361 2038 -345 2072
rect -445 2000 -345 2038
rect -287 2072 -187 2088
rect -287 2038 -271 2072
rect -203 2038 -187 2072
rect -287 2000 -187 2038
rect -129 2072 -29 2088
rect -129 2038 -113 2072
rect -45 2038 -29 2072
rect -129 2000 -29 2038
rect 29 2072 129 2088
rect 29 2038 45 2072
rect 113 2038 129 2072
rect 29 2000 129 2038
rect 187 2072 287 2088
rect 187 2038 203 2072
rect 271 2038 287 2072
rect 187 2000 287 2038
rect 345 2072 445 2088
rect 345 2038 361 2072
rect 429 2038 445 2072
rect 345 2000 445 2038
rect 503 2072 603 2088
rect 503 2038 519 2072
rect 587 2038 603 2072
rect 503 2000 603 2038
rect 661 2072 761 2088
rect 661 2038 677 2072
rect 745 2038 761 2072
rect 661 2000 761 2038
rect 819 2072 919 2088
rect 819 2038 835 2072
rect 903 2038 919 2072
rect 819 2000 919 2038
rect 977 2072 1077 2088
rect 977 2038 993 2072
rect 1061 2038 1077 2072
rect 977 2000 1077 2038
rect 1135 2072 1235 2088
rect 1135 2038 1151 2072
rect 1219 2038 1235 2072
rect 1135 2000 1235 2038
rect 1293 2072 1393 2088
rect 1293 2038 1309 2072
rect 1377 2038 1393 2072
rect 1293 2000 1393 2038
rect 1451 2072 1551 2088
rect 1451 2038 1467 2072
rect 1535 2038 1551 2072
rect 1451 2000 1551 2038
rect 1609 2072 1709 2088
rect 1609 2038 1625 2072
rect 1693 2038 1709 2072
rect 1609 2000 1709 2038
rect 1767 2072 1867 2088
rect 1767 2038 1783 2072
rect 1851 2038 1867 2072
rect 1767 2000 1867 2038
rect 1925 2072 2025 2088
rect 1925 2038 1941 2072
rect 2009 2038 2025 2072
rect 1925 2000 2025 2038
rect 2083 2072 2183 2088
rect 2083 2038 2099 2072
rect 2167 2038 2183 2072
rect 2083 2000 2183 2038
rect 2241 2072 2341 2088
rect 2241 2038 2257 2072
rect 2325 2038 2341 2072
rect 2241 2000 2341 2038
rect 2399 2072 2499 2088
rect 2399 2038 2415 2072
rect 2483 2038 2499 2072
rect 2399 2000 2499 2038
rect 2557 2072 2657 2088
rect 2557 2038 2573 2072
rect 2641 2038 2657 2072
rect 2557 2000 2657 2038
rect 2715 2072 2815 2088
rect 2715 2038 2731 2072
rect 2799 2038 2815 2072
rect 2715 2000 2815 2038
rect 2873 2072 2973 2088
rect 2873 2038 2889 2072
rect 2957 2038 2973 2072
rect 2873 2000 2973 2038
rect 3031 2072 3131 2088
rect 3031 2038 3047 2072
rect 3115 2038 3131 2072
rect 3031 2000 3131 2038
rect 3189 2072 3289 2088
rect 3189 2038 3205 2072
rect 3273 2038 3289 2072
rect 3189 2000 3289 2038
rect 3347 2072 3447 2088
rect 3347 2038 3363 2072
rect 3431 2038 3447 2072
rect 3347 2000 3447 2038
rect 3505 2072 3605 2088
rect 3505 2038 3521 2072
rect 3589 2038 3605 2072
rect 3505 2000 3605 2038
rect 3663 2072 3763 2088
rect 3663 2038 3679 2072
rect 3747 2038 3763 2072
rect 3663 2000 3763 2038
rect -3763 -2038 -3663 -2000
rect -3763 -2072 -3747 -2038
rect -3679 -2072 -3663 -2038
rect -3763 -2088 -3663 -2072
rect -3605 -2038 -3505 -2000
rect -3605 -2072 -3589 -2038
rect -3521 -2072 -3505 -2038
rect -3605 -2088 -3505 -2072
rect -3447 -2038 -3347 -2000
rect -3447 -2072 -3431 -2038
rect -3363 -2072 -3347 -2038
rect -3447 -2088 -3347 -2072
rect -3289 -2038 -3189 -2000
rect -3289 -2072 -3273 -2038
rect -3205 -2072 -3189 -2038
rect -3289 -2088 -3189 -2072
rect -3131 -2038 -3031 -2000
rect -3131 -2072 -3115 -2038
rect -3047 -2072 -3031 -2038
rect -3131 -2088 -3031 -2072
rect -2973 -2038 -2873 -2000
rect -2973 -2072 -2957 -2038
rect -2889 -2072 -2873 -2038
rect -2973 -2088 -2873 -2072
rect -2815 -2038 -2715 -2000
rect -2815 -2072 -2799 -2038
rect -2731 -2072 -2715 -2038
rect -2815 -2088 -2715 -2072
rect -2657 -2038 -2557 -2000
rect -2657 -2072 -2641 -2038
rect -2573 -2072 -2557 -2038
rect -2657 -2088 -2557 -2072
rect -2499 -2038 -2399 -2000
rect -2499 -2072 -2483 -2038
rect -2415 -2072 -2399 -2038
rect -2499 -2088 -2399 -2072
rect -2341 -2038 -2241 -2000
rect -2341 -2072 -2325 -2038
rect -2257 -2072 -2241 -2038
rect -2341 -2088 -2241 -2072
rect -2183 -2038 -2083 -2000
rect -2183 -2072 -2167 -2038
rect -2099 -2072 -2083 -2038
rect -2183 -2088 -2083 -2072
rect -2025 -2038 -1925 -2000
rect -2025 -2072 -2009 -2038
rect -1941 -2072 -1925 -2038
rect -2025 -2088 -1925 -2072
rect -1867 -2038 -1767 -2000
rect -1867 -2072 -1851 -2038
rect -1783 -2072 -1767 -2038
rect -1867 -2088 -1767 -2072
rect -1709 -2038 -1609 -2000
rect -1709 -2072 -1693 -2038
rect -1625 -2072 -1609 -2038
rect -1709 -2088 -1609 -2072
rect -1551 -2038 -1451 -2000
rect -1551 -2072 -1535 -2038
rect -1467 -2072 -1451 -2038
rect -1551 -2088 -1451 -2072
rect -1393 -2038 -1293 -2000
rect -1393 -2072 -1377 -2038
rect -1309 -2072 -1293 -2038
rect -1393 -2088 -1293 -2072
rect -1235 -2038 -1135 -2000
rect -1235 -2072 -1219 -2038
rect -1151 -2072 -1135 -2038
rect -1235 -2088 -1135 -2072
rect -1077 -2038 -977 -2000
rect -1077 -2072 -1061 -2038
rect -993 -2072 -977 -2038
rect -1077 -2088 -977 -2072
rect -919 -2038 -819 -2000
rect -919 -2072 -903 -2038
rect -835 -2072 -819 -2038
rect -919 -2088 -819 -2072
rect -761 -2038 -661 -2000
rect -761 -2072 -745 -2038
rect -677 -2072 -661 -2038
rect -761 -2088 -661 -2072
rect -603 -2038 -503 -2000
rect -603 -2072 -587 -2038
rect -519 -2072 -503 -2038
rect -603 -2088 -503 -2072
rect -445 -2038 -345 -2000
rect -445 -2072 -429 -2038
rect -361 -2072 -345 -2038
rect -445 -2088 -345 -2072
rect -287 -2038 -187 -2000
rect -287 -2072 -271 -2038
rect -203 -2072 -187 -2038
rect -287 -2088 -187 -2072
rect -129 -2038 -29 -2000
rect -129 -2072 -113 -2038
rect -45 -2072 -29 -2038
rect -129 -2088 -29 -2072
rect 29 -2038 129 -2000
rect 29 -2072 45 -2038
rect 113 -2072 129 -2038
rect 29 -2088 129 -2072
rect 187 -2038 287 -2000
rect 187 -2072 203 -2038
rect 271 -2072 287 -2038
rect 187 -2088 287 -2072
rect 345 -2038 445 -2000
rect 345 -2072 361 -2038
rect 429 -2072 445 -2038
rect 345 -2088 445 -2072
rect 503 -2038 603 -2000
rect 503 -2072 519 -2038
rect 587 -2072 603 -2038
rect 503 -2088 603 -2072
rect 661 -2038 761 -2000
rect 661 -2072 677 -2038
rect 745 -2072 761 -2038
rect 661 -2088 761 -2072
rect 819 -2038 919 -2000
rect 819 -2072 835 -2038
rect 903 -2072 919 -2038
rect 819 -2088 919 -2072
rect 977 -2038 1077 -2000
rect 977 -2072 993 -2038
rect 1061 -2072 1077 -2038
rect 977 -2088 1077 -2072
rect 1135 -2038 1235 -2000
rect 1135 -2072 1151 -2038
rect 1219 -2072 1235 -2038
rect 1135 -2088 1235 -2072
rect 1293 -2038 1393 -2000
rect 1293 -2072 1309 -2038
rect 1377 -2072 1393 -2038
rect 1293 -2088 1393 -2072
rect 1451 -2038 1551 -2000
rect 1451 -2072 1467 -2038
rect 1535 -2072 1551 -2038
rect 1451 -2088 1551 -2072
rect 1609 -2038 1709 -2000
rect 1609 -2072 1625 -2038
rect 1693 -2072 1709 -2038
rect 1609 -2088 1709 -2072
rect 1767 -2038 1867 -2000
rect 1767 -2072 1783 -2038
rect 1851 -2072 1867 -2038
rect 1767 -2088 1867 -2072
rect 1925 -2038 2025 -2000
rect 1925 -2072 1941 -2038
rect 2009 -2072 2025 -2038
rect 1925 -2088 2025 -2072
rect 2083 -2038 2183 -2000
rect 2083 -2072 2099 -2038
rect 2167 -2072 2183 -2038
rect 2083 -2088 2183 -2072
rect 2241 -2038 2341 -2000
rect 2241 -2072 2257 -2038
rect 2325 -2072 2341 -2038
rect 2241 -2088 2341 -2072
rect 2399 -2038 2499 -2000
rect 2399 -2072 2415 -2038
rect 2483 -2072 2499 -2038
rect 2399 -2088 2499 -2072
rect 2557 -2038 2657 -2000
rect 2557 -2072 2573 -2038
rect 2641 -2072 2657 -2038
rect 2557 -2088 2657 -2072
rect 2715 -2038 2815 -2000
rect 2715 -2072 2731 -2038
rect 2799 -2072 2815 -2038
rect 2715 -2088 2815 -2072
rect 2873 -2038 2973 -2000
rect 2873 -2072 2889 -2038
rect 2957 -2072 2973 -2038
rect 2873 -2088 2973 -2072
rect 3031 -2038 3131 -2000
rect 3031 -2072 3047 -2038
rect 3115 -2072 3131 -2038
rect 3031 -2088 3131 -2072
rect 3189 -2038 3289 -2000
rect 3189 -2072 3205 -2038
rect 3273 -2072 3289 -2038
rect 3189 -2088 3289 -2072
rect 3347 -2038 3447 -2000
rect 3347 -2072 3363 -2038
rect 3431 -2072 3447 -2038
rect 3347 -2088 3447 -2072
rect 3505 -2038 3605 -2000
rect 3505 -2072 3521 -2038
rect 3589 -2072 3605 -2038
rect 3505 -2088 3605 -2072
rect 3663 -2038 3763 -2000
rect 3663 -2072 3679 -2038
rect 3747 -2072 3763 -2038
rect 3663 -2088 3763 -2072
<< polycont >>
rect -3747 2038 -3679 2072
rect -3589 2038 -3521 2072
rect -3431 2038 -3363 2072
rect -3273 2038 -3205 2072
rect -3115 2038 -3047 2072
rect -2957 2038 -2889 2072
rect -2799 2038 -2731 2072
rect -2641 2038 -2573 2072
rect -2483 2038 -2415 2072
rect -2325 2038 -2257 2072
rect -2167 2038 -2099 2072
rect -2009 2038 -1941 2072
rect -1851 2038 -1783 2072
rect -1693 2038 -1625 2072
rect -1535 2038 -1467 2072
rect -1377 2038 -1309 2072
rect -1219 2038 -1151 2072
rect -1061 2038 -993 2072
rect -903 2038 -835 2072
rect -745 2038 -677 2072
rect -587 2038 -519 2072
rect -429 2038 -361 2072
rect -271 2038 -203 2072
rect -113 2038 -45 2072
rect 45 2038 113 2072
rect 203 2038 271 2072
rect 361 2038 429 2072
rect 519 2038 587 2072
rect 677 2038 745 2072
rect 835 2038 903 2072
rect 993 2038 1061 2072
rect 1151 2038 1219 2072
rect 1309 2038 1377 2072
rect 1467 2038 1535 2072
rect 1625 2038 1693 2072
rect 1783 2038 1851 2072
rect 1941 2038 2009 2072
rect 2099 2038 2167 2072
rect 2257 2038 2325 2072
rect 2415 2038 2483 2072
rect 2573 2038 2641 2072
rect 2731 2038 2799 2072
rect 2889 2038 2957 2072
rect 3047 2038 3115 2072
rect 3205 2038 3273 2072
rect 3363 2038 3431 2072
rect 3521 2038 3589 2072
rect 3679 2038 3747 2072
rect -3747 -2072 -3679 -2038
rect -3589 -2072 -3521 -2038
rect -3431 -2072 -3363 -2038
rect -3273 -2072 -3205 -2038
rect -3115 -2072 -3047 -2038
rect -2957 -2072 -2889 -2038
rect -2799 -2072 -2731 -2038
rect -2641 -2072 -2573 -2038
rect -2483 -2072 -2415 -2038
rect -2325 -2072 -2257 -2038
rect -2167 -2072 -2099 -2038
rect -2009 -2072 -1941 -2038
rect -1851 -2072 -1783 -2038
rect -1693 -2072 -1625 -2038
rect -1535 -2072 -1467 -2038
rect -1377 -2072 -1309 -2038
rect -1219 -2072 -1151 -2038
rect -1061 -2072 -993 -2038
rect -903 -2072 -835 -2038
rect -745 -2072 -677 -2038
rect -587 -2072 -519 -2038
rect -429 -2072 -361 -2038
rect -271 -2072 -203 -2038
rect -113 -2072 -45 -2038
rect 45 -2072 113 -2038
rect 203 -2072 271 -2038
rect 361 -2072 429 -2038
rect 519 -2072 587 -2038
rect 677 -2072 745 -2038
rect 835 -2072 903 -2038
rect 993 -2072 1061 -2038
rect 1151 -2072 1219 -2038
rect 1309 -2072 1377 -2038
rect 1467 -2072 1535 -2038
rect 1625 -2072 1693 -2038
rect 1783 -2072 1851 -2038
rect 1941 -2072 2009 -2038
rect 2099 -2072 2167 -2038
rect 2257 -2072 2325 -2038
rect 2415 -2072 2483 -2038
rect 2573 -2072 2641 -2038
rect 2731 -2072 2799 -2038
rect 2889 -2072 2957 -2038
rect 3047 -2072 3115 -2038
rect 3205 -2072 3273 -2038
rect 3363 -2072 3431 -2038
rect 3521 -2072 3589 -2038
rect 3679 -2072 3747 -2038
<< locali >>
rect -3923 2140 -3827 2174
rect 3827 2140 3923 2174
rect -3923 2078 -3889 2140
rect 3889 2078 3923 2140
rect -3763 2038 -3747 2072
rect -3679 2038 -3663 2072
rect -3605 2038 -3589 2072
rect -3521 2038 -3505 2072
rect -3447 2038 -3431 2072
rect -3363 2038 -3347 2072
rect -3289 2038 -3273 2072
rect -3205 2038 -3189 2072
rect -3131 2038 -3115 2072
rect -3047 2038 -3031 2072
rect -2973 2038 -2957 2072
rect -2889 2038 -2873 2072
rect -2815 2038 -2799 2072
rect -2731 2038 -2715 2072
rect -2657 2038 -2641 2072
rect -2573 2038 -2557 2072
rect -2499 2038 -2483 2072
rect -2415 2038 -2399 2072
rect -2341 2038 -2325 2072
rect -2257 2038 -2241 2072
rect -2183 2038 -2167 2072
rect -2099 2038 -2083 2072
rect -2025 2038 -2009 2072
rect -1941 2038 -1925 2072
rect -1867 2038 -1851 2072
rect -1783 2038 -1767 2072
rect -1709 2038 -1693 2072
rect -1625 2038 -1609 2072
rect -1551 2038 -1535 2072
rect -1467 2038 -1451 2072
rect -1393 2038 -1377 2072
rect -1309 2038 -1293 2072
rect -1235 2038 -1219 2072
rect -1151 2038 -1135 2072
rect -1077 2038 -1061 2072
rect -993 2038 -977 2072
rect -919 2038 -903 2072
rect -835 2038 -819 2072
rect -761 2038 -745 2072
rect -677 2038 -661 2072
rect -603 2038 -587 2072
rect -519 2038 -503 2072
rect -445 2038 -429 2072
rect -361 2038 -345 2072
rect -287 2038 -271 2072
rect -203 2038 -187 2072
rect -129 2038 -113 2072
rect -45 2038 -29 2072
rect 29 2038 45 2072
rect 113 2038 129 2072
rect 187 2038 203 2072
rect 271 2038 287 2072
rect 345 2038 361 2072
rect 429 2038 445 2072
rect 503 2038 519 2072
rect 587 2038 603 2072
rect 661 2038 677 2072
rect 745 2038 761 2072
rect 819 2038 835 2072
rect 903 2038 919 2072
rect 977 2038 993 2072
rect 1061 2038 1077 2072
rect 1135 2038 1151 2072
rect 1219 2038 1235 2072
rect 1293 2038 1309 2072
rect 1377 2038 1393 2072
rect 1451 2038 1467 2072
rect 1535 2038 1551 2072
rect 1609 2038 1625 2072
rect 1693 2038 1709 2072
rect 1767 2038 1783 2072
rect 1851 2038 1867 2072
rect 1925 2038 1941 2072
rect 2009 2038 2025 2072
rect 2083 2038 2099 2072
rect 2167 2038 2183 2072
rect 2241 2038 2257 2072
rect 2325 2038 2341 2072
rect 2399 2038 2415 2072
rect 2483 2038 2499 2072
rect 2557 2038 2573 2072
rect 2641 2038 2657 2072
rect 2715 2038 2731 2072
rect 2799 2038 2815 2072
rect 2873 2038 2889 2072
rect 2957 2038 2973 2072
rect 3031 2038 3047 2072
rect 3115 2038 3131 2072
rect 3189 2038 3205 2072
rect 3273 2038 3289 2072
rect 3347 2038 3363 2072
rect 3431 2038 3447 2072
rect 3505 2038 3521 2072
rect 3589 2038 3605 2072
rect 3663 2038 3679 2072
rect 3747 2038 3763 2072
rect -3809 1988 -3775 2004
rect -3809 -2004 -3775 -1988
rect -3651 1988 -3617 2004
rect -3651 -2004 -3617 -1988
rect -3493 1988 -3459 2004
rect -3493 -2004 -3459 -1988
rect -3335 1988 -3301 2004
rect -3335 -2004 -3301 -1988
rect -3177 1988 -3143 2004
rect -3177 -2004 -3143 -1988
rect -3019 1988 -2985 2004
rect -3019 -2004 -2985 -1988
rect -2861 1988 -2827 2004
rect -2861 -2004 -2827 -1988
rect -2703 1988 -2669 2004
rect -2703 -2004 -2669 -1988
rect -2545 1988 -2511 2004
rect -2545 -2004 -2511 -1988
rect -2387 1988 -2353 2004
rect -2387 -2004 -2353 -1988
rect -2229 1988 -2195 2004
rect -2229 -2004 -2195 -1988
rect -2071 1988 -2037 2004
rect -2071 -2004 -2037 -1988
rect -1913 1988 -1879 2004
rect -1913 -2004 -1879 -1988
rect -1755 1988 -1721 2004
rect -1755 -2004 -1721 -1988
rect -1597 1988 -1563 2004
rect -1597 -2004 -1563 -1988
rect -1439 1988 -1405 2004
rect -1439 -2004 -1405 -1988
rect -1281 1988 -1247 2004
rect -1281 -2004 -1247 -1988
rect -1123 1988 -1089 2004
rect -1123 -2004 -1089 -1988
rect -965 1988 -931 2004
rect -965 -2004 -931 -1988
rect -807 1988 -773 2004
rect -807 -2004 -773 -1988
rect -649 1988 -615 2004
rect -649 -2004 -615 -1988
rect -491 1988 -457 2004
rect -491 -2004 -457 -1988
rect -333 1988 -299 2004
rect -333 -2004 -299 -1988
rect -175 1988 -141 2004
rect -175 -2004 -141 -1988
rect -17 1988 17 2004
rect -17 -2004 17 -1988
rect 141 1988 175 2004
rect 141 -2004 175 -1988
rect 299 1988 333 2004
rect 299 -2004 333 -1988
rect 457 1988 491 2004
rect 457 -2004 491 -1988
rect 615 1988 649 2004
rect 615 -2004 649 -1988
rect 773 1988 807 2004
rect 773 -2004 807 -1988
rect 931 1988 965 2004
rect 931 -2004 965 -1988
rect 1089 1988 1123 2004
rect 1089 -2004 1123 -1988
rect 1247 1988 1281 2004
rect 1247 -2004 1281 -1988
rect 1405 1988 1439 2004
rect 1405 -2004 1439 -1988
rect 1563 1988 1597 2004
rect 1563 -2004 1597 -1988
rect 1721 1988 1755 2004
rect 1721 -2004 1755 -1988
rect 1879 1988 1913 2004
rect 1879 -2004 1913 -1988
rect 2037 1988 2071 2004
rect 2037 -2004 2071 -1988
rect 2195 1988 2229 2004
rect 2195 -2004 2229 -1988
rect 2353 1988 2387 2004
rect 2353 -2004 2387 -1988
rect 2511 1988 2545 2004
rect 2511 -2004 2545 -1988
rect 2669 1988 2703 2004
rect 2669 -2004 2703 -1988
rect 2827 1988 2861 2004
rect 2827 -2004 2861 -1988
rect 2985 1988 3019 2004
rect 2985 -2004 3019 -1988
rect 3143 1988 3177 2004
rect 3143 -2004 3177 -1988
rect 3301 1988 3335 2004
rect 3301 -2004 3335 -1988
rect 3459 1988 3493 2004
rect 3459 -2004 3493 -1988
rect 3617 1988 3651 2004
rect 3617 -2004 3651 -1988
rect 3775 1988 3809 2004
rect 3775 -2004 3809 -1988
rect -3763 -2072 -3747 -2038
rect -3679 -2072 -3663 -2038
rect -3605 -2072 -3589 -2038
rect -3521 -2072 -3505 -2038
rect -3447 -2072 -3431 -2038
rect -3363 -2072 -3347 -2038
rect -3289 -2072 -3273 -2038
rect -3205 -2072 -3189 -2038
rect -3131 -2072 -3115 -2038
rect -3047 -2072 -3031 -2038
rect -2973 -2072 -2957 -2038
rect -2889 -2072 -2873 -2038
rect -2815 -2072 -2799 -2038
rect -2731 -2072 -2715 -2038
rect -2657 -2072 -2641 -2038
rect -2573 -2072 -2557 -2038
rect -2499 -2072 -2483 -2038
rect -2415 -2072 -2399 -2038
rect -2341 -2072 -2325 -2038
rect -2257 -2072 -2241 -2038
rect -2183 -2072 -2167 -2038
rect -2099 -2072 -2083 -2038
rect -2025 -2072 -2009 -2038
rect -1941 -2072 -1925 -2038
rect -1867 -2072 -1851 -2038
rect -1783 -2072 -1767 -2038
rect -1709 -2072 -1693 -2038
rect -1625 -2072 -1609 -2038
rect -1551 -2072 -1535 -2038
rect -1467 -2072 -1451 -2038
rect -1393 -2072 -1377 -2038
rect -1309 -2072 -1293 -2038
rect -1235 -2072 -1219 -2038
rect -1151 -2072 -1135 -2038
rect -1077 -2072 -1061 -2038
rect -993 -2072 -977 -2038
rect -919 -2072 -903 -2038
rect -835 -2072 -819 -2038
rect -761 -2072 -745 -2038
rect -677 -2072 -661 -2038
rect -603 -2072 -587 -2038
rect -519 -2072 -503 -2038
rect -445 -2072 -429 -2038
rect -361 -2072 -345 -2038
rect -287 -2072 -271 -2038
rect -203 -2072 -187 -2038
rect -129 -2072 -113 -2038
rect -45 -2072 -29 -2038
rect 29 -2072 45 -2038
rect 113 -2072 129 -2038
rect 187 -2072 203 -2038
rect 271 -2072 287 -2038
rect 345 -2072 361 -2038
rect 429 -2072 445 -2038
rect 503 -2072 519 -2038
rect 587 -2072 603 -2038
rect 661 -2072 677 -2038
rect 745 -2072 761 -2038
rect 819 -2072 835 -2038
rect 903 -2072 919 -2038
rect 977 -2072 993 -2038
rect 1061 -2072 1077 -2038
rect 1135 -2072 1151 -2038
rect 1219 -2072 1235 -2038
rect 1293 -2072 1309 -2038
rect 1377 -2072 1393 -2038
rect 1451 -2072 1467 -2038
rect 1535 -2072 1551 -2038
rect 1609 -2072 1625 -2038
rect 1693 -2072 1709 -2038
rect 1767 -2072 1783 -2038
rect 1851 -2072 1867 -2038
rect 1925 -2072 1941 -2038
rect 2009 -2072 2025 -2038
rect 2083 -2072 2099 -2038
rect 2167 -2072 2183 -2038
rect 2241 -2072 2257 -2038
rect 2325 -2072 2341 -2038
rect 2399 -2072 2415 -2038
rect 2483 -2072 2499 -2038
rect 2557 -2072 2573 -2038
rect 2641 -2072 2657 -2038
rect 2715 -2072 2731 -2038
rect 2799 -2072 2815 -2038
rect 2873 -2072 2889 -2038
rect 2957 -2072 2973 -2038
rect 3031 -2072 3047 -2038
rect 3115 -2072 3131 -2038
rect 3189 -2072 3205 -2038
rect 3273 -2072 3289 -2038
rect 3347 -2072 3363 -2038
rect 3431 -2072 3447 -2038
rect 3505 -2072 3521 -2038
rect 3589 -2072 3605 -2038
rect 3663 -2072 3679 -2038
rect 3747 -2072 3763 -2038
rect -3923 -2174 -3889 -2078
rect 3889 -2174 3923 -2078
<< viali >>
rect -3747 2038 -3679 2072
rect -3589 2038 -3521 2072
rect -3431 2038 -3363 2072
rect -3273 2038 -3205 2072
rect -3115 2038 -3047 2072
rect -2957 2038 -2889 2072
rect -2799 2038 -2731 2072
rect -2641 2038 -2573 2072
rect -2483 2038 -2415 2072
rect -2325 2038 -2257 2072
rect -2167 2038 -2099 2072
rect -2009 2038 -1941 2072
rect -1851 2038 -1783 2072
rect -1693 2038 -1625 2072
rect -1535 2038 -1467 2072
rect -1377 2038 -1309 2072
rect -1219 2038 -1151 2072
rect -1061 2038 -993 2072
rect -903 2038 -835 2072
rect -745 2038 -677 2072
rect -587 2038 -519 2072
rect -429 2038 -361 2072
rect -271 2038 -203 2072
rect -113 2038 -45 2072
rect 45 2038 113 2072
rect 203 2038 271 2072
rect 361 2038 429 2072
rect 519 2038 587 2072
rect 677 2038 745 2072
rect 835 2038 903 2072
rect 993 2038 1061 2072
rect 1151 2038 1219 2072
rect 1309 2038 1377 2072
rect 1467 2038 1535 2072
rect 1625 2038 1693 2072
rect 1783 2038 1851 2072
rect 1941 2038 2009 2072
rect 2099 2038 2167 2072
rect 2257 2038 2325 2072
rect 2415 2038 2483 2072
rect 2573 2038 2641 2072
rect 2731 2038 2799 2072
rect 2889 2038 2957 2072
rect 3047 2038 3115 2072
rect 3205 2038 3273 2072
rect 3363 2038 3431 2072
rect 3521 2038 3589 2072
rect 3679 2038 3747 2072
rect -3809 -1988 -3775 1988
rect -3651 -1988 -3617 1988
rect -3493 -1988 -3459 1988
rect -3335 -1988 -3301 1988
rect -3177 -1988 -3143 1988
rect -3019 -1988 -2985 1988
rect -2861 -1988 -2827 1988
rect -2703 -1988 -2669 1988
rect -2545 -1988 -2511 1988
rect -2387 -1988 -2353 1988
rect -2229 -1988 -2195 1988
rect -2071 -1988 -2037 1988
rect -1913 -1988 -1879 1988
rect -1755 -1988 -1721 1988
rect -1597 -1988 -1563 1988
rect -1439 -1988 -1405 1988
rect -1281 -1988 -1247 1988
rect -1123 -1988 -1089 1988
rect -965 -1988 -931 1988
rect -807 -1988 -773 1988
rect -649 -1988 -615 1988
rect -491 -1988 -457 1988
rect -333 -1988 -299 1988
rect -175 -1988 -141 1988
rect -17 -1988 17 1988
rect 141 -1988 175 1988
rect 299 -1988 333 1988
rect 457 -1988 491 1988
rect 615 -1988 649 1988
rect 773 -1988 807 1988
rect 931 -1988 965 1988
rect 1089 -1988 1123 1988
rect 1247 -1988 1281 1988
rect 1405 -1988 1439 1988
rect 1563 -1988 1597 1988
rect 1721 -1988 1755 1988
rect 1879 -1988 1913 1988
rect 2037 -1988 2071 1988
rect 2195 -1988 2229 1988
rect 2353 -1988 2387 1988
rect 2511 -1988 2545 1988
rect 2669 -1988 2703 1988
rect 2827 -1988 2861 1988
rect 2985 -1988 3019 1988
rect 3143 -1988 3177 1988
rect 3301 -1988 3335 1988
rect 3459 -1988 3493 1988
rect 3617 -1988 3651 1988
rect 3775 -1988 3809 1988
rect -3747 -2072 -3679 -2038
rect -3589 -2072 -3521 -2038
rect -3431 -2072 -3363 -2038
rect -3273 -2072 -3205 -2038
rect -3115 -2072 -3047 -2038
rect -2957 -2072 -2889 -2038
rect -2799 -2072 -2731 -2038
rect -2641 -2072 -2573 -2038
rect -2483 -2072 -2415 -2038
rect -2325 -2072 -2257 -2038
rect -2167 -2072 -2099 -2038
rect -2009 -2072 -1941 -2038
rect -1851 -2072 -1783 -2038
rect -1693 -2072 -1625 -2038
rect -1535 -2072 -1467 -2038
rect -1377 -2072 -1309 -2038
rect -1219 -2072 -1151 -2038
rect -1061 -2072 -993 -2038
rect -903 -2072 -835 -2038
rect -745 -2072 -677 -2038
rect -587 -2072 -519 -2038
rect -429 -2072 -361 -2038
rect -271 -2072 -203 -2038
rect -113 -2072 -45 -2038
rect 45 -2072 113 -2038
rect 203 -2072 271 -2038
rect 361 -2072 429 -2038
rect 519 -2072 587 -2038
rect 677 -2072 745 -2038
rect 835 -2072 903 -2038
rect 993 -2072 1061 -2038
rect 1151 -2072 1219 -2038
rect 1309 -2072 1377 -2038
rect 1467 -2072 1535 -2038
rect 1625 -2072 1693 -2038
rect 1783 -2072 1851 -2038
rect 1941 -2072 2009 -2038
rect 2099 -2072 2167 -2038
rect 2257 -2072 2325 -2038
rect 2415 -2072 2483 -2038
rect 2573 -2072 2641 -2038
rect 2731 -2072 2799 -2038
rect 2889 -2072 2957 -2038
rect 3047 -2072 3115 -2038
rect 3205 -2072 3273 -2038
rect 3363 -2072 3431 -2038
rect 3521 -2072 3589 -2038
rect 3679 -2072 3747 -2038
rect -3889 -2174 -3827 -2140
rect -3827 -2174 3827 -2140
rect 3827 -2174 3889 -2140
<< metal1 >>
rect -3759 2072 -3667 2078
rect -3759 2038 -3747 2072
rect -3679 2038 -3667 2072
rect -3759 2032 -3667 2038
rect -3601 2072 -3509 2078
rect -3601 2038 -3589 2072
rect -3521 2038 -3509 2072
rect -3601 2032 -3509 2038
rect -3443 2072 -3351 2078
rect -3443 2038 -3431 2072
rect -3363 2038 -3351 2072
rect -3443 2032 -3351 2038
rect -3285 2072 -3193 2078
rect -3285 2038 -3273 2072
rect -3205 2038 -3193 2072
rect -3285 2032 -3193 2038
rect -3127 2072 -3035 2078
rect -3127 2038 -3115 2072
rect -3047 2038 -3035 2072
rect -3127 2032 -3035 2038
rect -2969 2072 -2877 2078
rect -2969 2038 -2957 2072
rect -2889 2038 -2877 2072
rect -2969 2032 -2877 2038
rect -2811 2072 -2719 2078
rect -2811 2038 -2799 2072
rect -2731 2038 -2719 2072
rect -2811 2032 -2719 2038
rect -2653 2072 -2561 2078
rect -2653 2038 -2641 2072
rect -2573 2038 -2561 2072
rect -2653 2032 -2561 2038
rect -2495 2072 -2403 2078
rect -2495 2038 -2483 2072
rect -2415 2038 -2403 2072
rect -2495 2032 -2403 2038
rect -2337 2072 -2245 2078
rect -2337 2038 -2325 2072
rect -2257 2038 -2245 2072
rect -2337 2032 -2245 2038
rect -2179 2072 -2087 2078
rect -2179 2038 -2167 2072
rect -2099 2038 -2087 2072
rect -2179 2032 -2087 2038
rect -2021 2072 -1929 2078
rect -2021 2038 -2009 2072
rect -1941 2038 -1929 2072
rect -2021 2032 -1929 2038
rect -1863 2072 -1771 2078
rect -1863 2038 -1851 2072
rect -1783 2038 -1771 2072
rect -1863 2032 -1771 2038
rect -1705 2072 -1613 2078
rect -1705 2038 -1693 2072
rect -1625 2038 -1613 2072
rect -1705 2032 -1613 2038
rect -1547 2072 -1455 2078
rect -1547 2038 -1535 2072
rect -1467 2038 -1455 2072
rect -1547 2032 -1455 2038
rect -1389 2072 -1297 2078
rect -1389 2038 -1377 2072
rect -1309 2038 -1297 2072
rect -1389 2032 -1297 2038
rect -1231 2072 -1139 2078
rect -1231 2038 -1219 2072
rect -1151 2038 -1139 2072
rect -1231 2032 -1139 2038
rect -1073 2072 -981 2078
rect -1073 2038 -1061 2072
rect -993 2038 -981 2072
rect -1073 2032 -981 2038
rect -915 2072 -823 2078
rect -915 2038 -903 2072
rect -835 2038 -823 2072
rect -915 2032 -823 2038
rect -757 2072 -665 2078
rect -757 2038 -745 2072
rect -677 2038 -665 2072
rect -757 2032 -665 2038
rect -599 2072 -507 2078
rect -599 2038 -587 2072
rect -519 2038 -507 2072
rect -599 2032 -507 2038
rect -441 2072 -349 2078
rect -441 2038 -429 2072
rect -361 2038 -349 2072
rect -441 2032 -349 2038
rect -283 2072 -191 2078
rect -283 2038 -271 2072
rect -203 2038 -191 2072
rect -283 2032 -191 2038
rect -125 2072 -33 2078
rect -125 2038 -113 2072
rect -45 2038 -33 2072
rect -125 2032 -33 2038
rect 33 2072 125 2078
rect 33 2038 45 2072
rect 113 2038 125 2072
rect 33 2032 125 2038
rect 191 2072 283 2078
rect 191 2038 203 2072
rect 271 2038 283 2072
rect 191 2032 283 2038
rect 349 2072 441 2078
rect 349 2038 361 2072
rect 429 2038 441 2072
rect 349 2032 441 2038
rect 507 2072 599 2078
rect 507 2038 519 2072
rect 587 2038 599 2072
rect 507 2032 599 2038
rect 665 2072 757 2078
rect 665 2038 677 2072
rect 745 2038 757 2072
rect 665 2032 757 2038
rect 823 2072 915 2078
rect 823 2038 835 2072
rect 903 2038 915 2072
rect 823 2032 915 2038
rect 981 2072 1073 2078
rect 981 2038 993 2072
rect 1061 2038 1073 2072
rect 981 2032 1073 2038
rect 1139 2072 1231 2078
rect 1139 2038 1151 2072
rect 1219 2038 1231 2072
rect 1139 2032 1231 2038
rect 1297 2072 1389 2078
rect 1297 2038 1309 2072
rect 1377 2038 1389 2072
rect 1297 2032 1389 2038
rect 1455 2072 1547 2078
rect 1455 2038 1467 2072
rect 1535 2038 1547 2072
rect 1455 2032 1547 2038
rect 1613 2072 1705 2078
rect 1613 2038 1625 2072
rect 1693 2038 1705 2072
rect 1613 2032 1705 2038
rect 1771 2072 1863 2078
rect 1771 2038 1783 2072
rect 1851 2038 1863 2072
rect 1771 2032 1863 2038
rect 1929 2072 2021 2078
rect 1929 2038 1941 2072
rect 2009 2038 2021 2072
rect 1929 2032 2021 2038
rect 2087 2072 2179 2078
rect 2087 2038 2099 2072
rect 2167 2038 2179 2072
rect 2087 2032 2179 2038
rect 2245 2072 2337 2078
rect 2245 2038 2257 2072
rect 2325 2038 2337 2072
rect 2245 2032 2337 2038
rect 2403 2072 2495 2078
rect 2403 2038 2415 2072
rect 2483 2038 2495 2072
rect 2403 2032 2495 2038
rect 2561 2072 2653 2078
rect 2561 2038 2573 2072
rect 2641 2038 2653 2072
rect 2561 2032 2653 2038
rect 2719 2072 2811 2078
rect 2719 2038 2731 2072
rect 2799 2038 2811 2072
rect 2719 2032 2811 2038
rect 2877 2072 2969 2078
rect 2877 2038 2889 2072
rect 2957 2038 2969 2072
rect 2877 2032 2969 2038
rect 3035 2072 3127 2078
rect 3035 2038 3047 2072
rect 3115 2038 3127 2072
rect 3035 2032 3127 2038
rect 3193 2072 3285 2078
rect 3193 2038 3205 2072
rect 3273 2038 3285 2072
rect 3193 2032 3285 2038
rect 3351 2072 3443 2078
rect 3351 2038 3363 2072
rect 3431 2038 3443 2072
rect 3351 2032 3443 2038
rect 3509 2072 3601 2078
rect 3509 2038 3521 2072
rect 3589 2038 3601 2072
rect 3509 2032 3601 2038
rect 3667 2072 3759 2078
rect 3667 2038 3679 2072
rect 3747 2038 3759 2072
rect 3667 2032 3759 2038
rect -3815 1988 -3769 2000
rect -3815 -1988 -3809 1988
rect -3775 -1988 -3769 1988
rect -3815 -2000 -3769 -1988
rect -3657 1988 -3611 2000
rect -3657 -1988 -3651 1988
rect -3617 -1988 -3611 1988
rect -3657 -2000 -3611 -1988
rect -3499 1988 -3453 2000
rect -3499 -1988 -3493 1988
rect -3459 -1988 -3453 1988
rect -3499 -2000 -3453 -1988
rect -3341 1988 -3295 2000
rect -3341 -1988 -3335 1988
rect -3301 -1988 -3295 1988
rect -3341 -2000 -3295 -1988
rect -3183 1988 -3137 2000
rect -3183 -1988 -3177 1988
rect -3143 -1988 -3137 1988
rect -3183 -2000 -3137 -1988
rect -3025 1988 -2979 2000
rect -3025 -1988 -3019 1988
rect -2985 -1988 -2979 1988
rect -3025 -2000 -2979 -1988
rect -2867 1988 -2821 2000
rect -2867 -1988 -2861 1988
rect -2827 -1988 -2821 1988
rect -2867 -2000 -2821 -1988
rect -2709 1988 -2663 2000
rect -2709 -1988 -2703 1988
rect -2669 -1988 -2663 1988
rect -2709 -2000 -2663 -1988
rect -2551 1988 -2505 2000
rect -2551 -1988 -2545 1988
rect -2511 -1988 -2505 1988
rect -2551 -2000 -2505 -1988
rect -2393 1988 -2347 2000
rect -2393 -1988 -2387 1988
rect -2353 -1988 -2347 1988
rect -2393 -2000 -2347 -1988
rect -2235 1988 -2189 2000
rect -2235 -1988 -2229 1988
rect -2195 -1988 -2189 1988
rect -2235 -2000 -2189 -1988
rect -2077 1988 -2031 2000
rect -2077 -1988 -2071 1988
rect -2037 -1988 -2031 1988
rect -2077 -2000 -2031 -1988
rect -1919 1988 -1873 2000
rect -1919 -1988 -1913 1988
rect -1879 -1988 -1873 1988
rect -1919 -2000 -1873 -1988
rect -1761 1988 -1715 2000
rect -1761 -1988 -1755 1988
rect -1721 -1988 -1715 1988
rect -1761 -2000 -1715 -1988
rect -1603 1988 -1557 2000
rect -1603 -1988 -1597 1988
rect -1563 -1988 -1557 1988
rect -1603 -2000 -1557 -1988
rect -1445 1988 -1399 2000
rect -1445 -1988 -1439 1988
rect -1405 -1988 -1399 1988
rect -1445 -2000 -1399 -1988
rect -1287 1988 -1241 2000
rect -1287 -1988 -1281 1988
rect -1247 -1988 -1241 1988
rect -1287 -2000 -1241 -1988
rect -1129 1988 -1083 2000
rect -1129 -1988 -1123 1988
rect -1089 -1988 -1083 1988
rect -1129 -2000 -1083 -1988
rect -971 1988 -925 2000
rect -971 -1988 -965 1988
rect -931 -1988 -925 1988
rect -971 -2000 -925 -1988
rect -813 1988 -767 2000
rect -813 -1988 -807 1988
rect -773 -1988 -767 1988
rect -813 -2000 -767 -1988
rect -655 1988 -609 2000
rect -655 -1988 -649 1988
rect -615 -1988 -609 1988
rect -655 -2000 -609 -1988
rect -497 1988 -451 2000
rect -497 -1988 -491 1988
rect -457 -1988 -451 1988
rect -497 -2000 -451 -1988
rect -339 1988 -293 2000
rect -339 -1988 -333 1988
rect -299 -1988 -293 1988
rect -339 -2000 -293 -1988
rect -181 1988 -135 2000
rect -181 -1988 -175 1988
rect -141 -1988 -135 1988
rect -181 -2000 -135 -1988
rect -23 1988 23 2000
rect -23 -1988 -17 1988
rect 17 -1988 23 1988
rect -23 -2000 23 -1988
rect 135 1988 181 2000
rect 135 -1988 141 1988
rect 175 -1988 181 1988
rect 135 -2000 181 -1988
rect 293 1988 339 2000
rect 293 -1988 299 1988
rect 333 -1988 339 1988
rect 293 -2000 339 -1988
rect 451 1988 497 2000
rect 451 -1988 457 1988
rect 491 -1988 497 1988
rect 451 -2000 497 -1988
rect 609 1988 655 2000
rect 609 -1988 615 1988
rect 649 -1988 655 1988
rect 609 -2000 655 -1988
rect 767 1988 813 2000
rect 767 -1988 773 1988
rect 807 -1988 813 1988
rect 767 -2000 813 -1988
rect 925 1988 971 2000
rect 925 -1988 931 1988
rect 965 -1988 971 1988
rect 925 -2000 971 -1988
rect 1083 1988 1129 2000
rect 1083 -1988 1089 1988
rect 1123 -1988 1129 1988
rect 1083 -2000 1129 -1988
rect 1241 1988 1287 2000
rect 1241 -1988 1247 1988
rect 1281 -1988 1287 1988
rect 1241 -2000 1287 -1988
rect 1399 1988 1445 2000
rect 1399 -1988 1405 1988
rect 1439 -1988 1445 1988
rect 1399 -2000 1445 -1988
rect 1557 1988 1603 2000
rect 1557 -1988 1563 1988
rect 1597 -1988 1603 1988
rect 1557 -2000 1603 -1988
rect 1715 1988 1761 2000
rect 1715 -1988 1721 1988
rect 1755 -1988 1761 1988
rect 1715 -2000 1761 -1988
rect 1873 1988 1919 2000
rect 1873 -1988 1879 1988
rect 1913 -1988 1919 1988
rect 1873 -2000 1919 -1988
rect 2031 1988 2077 2000
rect 2031 -1988 2037 1988
rect 2071 -1988 2077 1988
rect 2031 -2000 2077 -1988
rect 2189 1988 2235 2000
rect 2189 -1988 2195 1988
rect 2229 -1988 2235 1988
rect 2189 -2000 2235 -1988
rect 2347 1988 2393 2000
rect 2347 -1988 2353 1988
rect 2387 -1988 2393 1988
rect 2347 -2000 2393 -1988
rect 2505 1988 2551 2000
rect 2505 -1988 2511 1988
rect 2545 -1988 2551 1988
rect 2505 -2000 2551 -1988
rect 2663 1988 2709 2000
rect 2663 -1988 2669 1988
rect 2703 -1988 2709 1988
rect 2663 -2000 2709 -1988
rect 2821 1988 2867 2000
rect 2821 -1988 2827 1988
rect 2861 -1988 2867 1988
rect 2821 -2000 2867 -1988
rect 2979 1988 3025 2000
rect 2979 -1988 2985 1988
rect 3019 -1988 3025 1988
rect 2979 -2000 3025 -1988
rect 3137 1988 3183 2000
rect 3137 -1988 3143 1988
rect 3177 -1988 3183 1988
rect 3137 -2000 3183 -1988
rect 3295 1988 3341 2000
rect 3295 -1988 3301 1988
rect 3335 -1988 3341 1988
rect 3295 -2000 3341 -1988
rect 3453 1988 3499 2000
rect 3453 -1988 3459 1988
rect 3493 -1988 3499 1988
rect 3453 -2000 3499 -1988
rect 3611 1988 3657 2000
rect 3611 -1988 3617 1988
rect 3651 -1988 3657 1988
rect 3611 -2000 3657 -1988
rect 3769 1988 3815 2000
rect 3769 -1988 3775 1988
rect 3809 -1988 3815 1988
rect 3769 -2000 3815 -1988
rect -3759 -2038 -3667 -2032
rect -3759 -2072 -3747 -2038
rect -3679 -2072 -3667 -2038
rect -3759 -2078 -3667 -2072
rect -3601 -2038 -3509 -2032
rect -3601 -2072 -3589 -2038
rect -3521 -2072 -3509 -2038
rect -3601 -2078 -3509 -2072
rect -3443 -2038 -3351 -2032
rect -3443 -2072 -3431 -2038
rect -3363 -2072 -3351 -2038
rect -3443 -2078 -3351 -2072
rect -3285 -2038 -3193 -2032
rect -3285 -2072 -3273 -2038
rect -3205 -2072 -3193 -2038
rect -3285 -2078 -3193 -2072
rect -3127 -2038 -3035 -2032
rect -3127 -2072 -3115 -2038
rect -3047 -2072 -3035 -2038
rect -3127 -2078 -3035 -2072
rect -2969 -2038 -2877 -2032
rect -2969 -2072 -2957 -2038
rect -2889 -2072 -2877 -2038
rect -2969 -2078 -2877 -2072
rect -2811 -2038 -2719 -2032
rect -2811 -2072 -2799 -2038
rect -2731 -2072 -2719 -2038
rect -2811 -2078 -2719 -2072
rect -2653 -2038 -2561 -2032
rect -2653 -2072 -2641 -2038
rect -2573 -2072 -2561 -2038
rect -2653 -2078 -2561 -2072
rect -2495 -2038 -2403 -2032
rect -2495 -2072 -2483 -2038
rect -2415 -2072 -2403 -2038
rect -2495 -2078 -2403 -2072
rect -2337 -2038 -2245 -2032
rect -2337 -2072 -2325 -2038
rect -2257 -2072 -2245 -2038
rect -2337 -2078 -2245 -2072
rect -2179 -2038 -2087 -2032
rect -2179 -2072 -2167 -2038
rect -2099 -2072 -2087 -2038
rect -2179 -2078 -2087 -2072
rect -2021 -2038 -1929 -2032
rect -2021 -2072 -2009 -2038
rect -1941 -2072 -1929 -2038
rect -2021 -2078 -1929 -2072
rect -1863 -2038 -1771 -2032
rect -1863 -2072 -1851 -2038
rect -1783 -2072 -1771 -2038
rect -1863 -2078 -1771 -2072
rect -1705 -2038 -1613 -2032
rect -1705 -2072 -1693 -2038
rect -1625 -2072 -1613 -2038
rect -1705 -2078 -1613 -2072
rect -1547 -2038 -1455 -2032
rect -1547 -2072 -1535 -2038
rect -1467 -2072 -1455 -2038
rect -1547 -2078 -1455 -2072
rect -1389 -2038 -1297 -2032
rect -1389 -2072 -1377 -2038
rect -1309 -2072 -1297 -2038
rect -1389 -2078 -1297 -2072
rect -1231 -2038 -1139 -2032
rect -1231 -2072 -1219 -2038
rect -1151 -2072 -1139 -2038
rect -1231 -2078 -1139 -2072
rect -1073 -2038 -981 -2032
rect -1073 -2072 -1061 -2038
rect -993 -2072 -981 -2038
rect -1073 -2078 -981 -2072
rect -915 -2038 -823 -2032
rect -915 -2072 -903 -2038
rect -835 -2072 -823 -2038
rect -915 -2078 -823 -2072
rect -757 -2038 -665 -2032
rect -757 -2072 -745 -2038
rect -677 -2072 -665 -2038
rect -757 -2078 -665 -2072
rect -599 -2038 -507 -2032
rect -599 -2072 -587 -2038
rect -519 -2072 -507 -2038
rect -599 -2078 -507 -2072
rect -441 -2038 -349 -2032
rect -441 -2072 -429 -2038
rect -361 -2072 -349 -2038
rect -441 -2078 -349 -2072
rect -283 -2038 -191 -2032
rect -283 -2072 -271 -2038
rect -203 -2072 -191 -2038
rect -283 -2078 -191 -2072
rect -125 -2038 -33 -2032
rect -125 -2072 -113 -2038
rect -45 -2072 -33 -2038
rect -125 -2078 -33 -2072
rect 33 -2038 125 -2032
rect 33 -2072 45 -2038
rect 113 -2072 125 -2038
rect 33 -2078 125 -2072
rect 191 -2038 283 -2032
rect 191 -2072 203 -2038
rect 271 -2072 283 -2038
rect 191 -2078 283 -2072
rect 349 -2038 441 -2032
rect 349 -2072 361 -2038
rect 429 -2072 441 -2038
rect 349 -2078 441 -2072
rect 507 -2038 599 -2032
rect 507 -2072 519 -2038
rect 587 -2072 599 -2038
rect 507 -2078 599 -2072
rect 665 -2038 757 -2032
rect 665 -2072 677 -2038
rect 745 -2072 757 -2038
rect 665 -2078 757 -2072
rect 823 -2038 915 -2032
rect 823 -2072 835 -2038
rect 903 -2072 915 -2038
rect 823 -2078 915 -2072
rect 981 -2038 1073 -2032
rect 981 -2072 993 -2038
rect 1061 -2072 1073 -2038
rect 981 -2078 1073 -2072
rect 1139 -2038 1231 -2032
rect 1139 -2072 1151 -2038
rect 1219 -2072 1231 -2038
rect 1139 -2078 1231 -2072
rect 1297 -2038 1389 -2032
rect 1297 -2072 1309 -2038
rect 1377 -2072 1389 -2038
rect 1297 -2078 1389 -2072
rect 1455 -2038 1547 -2032
rect 1455 -2072 1467 -2038
rect 1535 -2072 1547 -2038
rect 1455 -2078 1547 -2072
rect 1613 -2038 1705 -2032
rect 1613 -2072 1625 -2038
rect 1693 -2072 1705 -2038
rect 1613 -2078 1705 -2072
rect 1771 -2038 1863 -2032
rect 1771 -2072 1783 -2038
rect 1851 -2072 1863 -2038
rect 1771 -2078 1863 -2072
rect 1929 -2038 2021 -2032
rect 1929 -2072 1941 -2038
rect 2009 -2072 2021 -2038
rect 1929 -2078 2021 -2072
rect 2087 -2038 2179 -2032
rect 2087 -2072 2099 -2038
rect 2167 -2072 2179 -2038
rect 2087 -2078 2179 -2072
rect 2245 -2038 2337 -2032
rect 2245 -2072 2257 -2038
rect 2325 -2072 2337 -2038
rect 2245 -2078 2337 -2072
rect 2403 -2038 2495 -2032
rect 2403 -2072 2415 -2038
rect 2483 -2072 2495 -2038
rect 2403 -2078 2495 -2072
rect 2561 -2038 2653 -2032
rect 2561 -2072 2573 -2038
rect 2641 -2072 2653 -2038
rect 2561 -2078 2653 -2072
rect 2719 -2038 2811 -2032
rect 2719 -2072 2731 -2038
rect 2799 -2072 2811 -2038
rect 2719 -2078 2811 -2072
rect 2877 -2038 2969 -2032
rect 2877 -2072 2889 -2038
rect 2957 -2072 2969 -2038
rect 2877 -2078 2969 -2072
rect 3035 -2038 3127 -2032
rect 3035 -2072 3047 -2038
rect 3115 -2072 3127 -2038
rect 3035 -2078 3127 -2072
rect 3193 -2038 3285 -2032
rect 3193 -2072 3205 -2038
rect 3273 -2072 3285 -2038
rect 3193 -2078 3285 -2072
rect 3351 -2038 3443 -2032
rect 3351 -2072 3363 -2038
rect 3431 -2072 3443 -2038
rect 3351 -2078 3443 -2072
rect 3509 -2038 3601 -2032
rect 3509 -2072 3521 -2038
rect 3589 -2072 3601 -2038
rect 3509 -2078 3601 -2072
rect 3667 -2038 3759 -2032
rect 3667 -2072 3679 -2038
rect 3747 -2072 3759 -2038
rect 3667 -2078 3759 -2072
rect -3901 -2140 3901 -2134
rect -3901 -2174 -3889 -2140
rect 3889 -2174 3901 -2140
rect -3901 -2180 3901 -2174
<< properties >>
string FIXED_BBOX -3906 -2157 3906 2157
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 20.0 l 0.5 m 1 nf 48 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
