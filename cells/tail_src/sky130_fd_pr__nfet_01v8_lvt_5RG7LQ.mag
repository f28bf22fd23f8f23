magic
tech sky130A
magscale 1 2
timestamp 1797408727
<< checkpaint >>
rect -3955 -2870 3955 2870
<< pwell >>
rect -2695 -1610 2695 1610
<< nmoslvt >>
rect -2499 -1400 -2399 1400
rect -2341 -1400 -2241 1400
rect -2183 -1400 -2083 1400
rect -2025 -1400 -1925 1400
rect -1867 -1400 -1767 1400
rect -1709 -1400 -1609 1400
rect -1551 -1400 -1451 1400
rect -1393 -1400 -1293 1400
rect -1235 -1400 -1135 1400
rect -1077 -1400 -977 1400
rect -919 -1400 -819 1400
rect -761 -1400 -661 1400
rect -603 -1400 -503 1400
rect -445 -1400 -345 1400
rect -287 -1400 -187 1400
rect -129 -1400 -29 1400
rect 29 -1400 129 1400
rect 187 -1400 287 1400
rect 345 -1400 445 1400
rect 503 -1400 603 1400
rect 661 -1400 761 1400
rect 819 -1400 919 1400
rect 977 -1400 1077 1400
rect 1135 -1400 1235 1400
rect 1293 -1400 1393 1400
rect 1451 -1400 1551 1400
rect 1609 -1400 1709 1400
rect 1767 -1400 1867 1400
rect 1925 -1400 2025 1400
rect 2083 -1400 2183 1400
rect 2241 -1400 2341 1400
rect 2399 -1400 2499 1400
<< ndiff >>
rect -2557 1388 -2499 1400
rect -2557 -1388 -2545 1388
rect -2511 -1388 -2499 1388
rect -2557 -1400 -2499 -1388
rect -2399 1388 -2341 1400
rect -2399 -1388 -2387 1388
rect -2353 -1388 -2341 1388
rect -2399 -1400 -2341 -1388
rect -2241 1388 -2183 1400
rect -2241 -1388 -2229 1388
rect -2195 -1388 -2183 1388
rect -2241 -1400 -2183 -1388
rect -2083 1388 -2025 1400
rect -2083 -1388 -2071 1388
rect -2037 -1388 -2025 1388
rect -2083 -1400 -2025 -1388
rect -1925 1388 -1867 1400
rect -1925 -1388 -1913 1388
rect -1879 -1388 -1867 1388
rect -1925 -1400 -1867 -1388
rect -1767 1388 -1709 1400
rect -1767 -1388 -1755 1388
rect -1721 -1388 -1709 1388
rect -1767 -1400 -1709 -1388
rect -1609 1388 -1551 1400
rect -1609 -1388 -1597 1388
rect -1563 -1388 -1551 1388
rect -1609 -1400 -1551 -1388
rect -1451 1388 -1393 1400
rect -1451 -1388 -1439 1388
rect -1405 -1388 -1393 1388
rect -1451 -1400 -1393 -1388
rect -1293 1388 -1235 1400
rect -1293 -1388 -1281 1388
rect -1247 -1388 -1235 1388
rect -1293 -1400 -1235 -1388
rect -1135 1388 -1077 1400
rect -1135 -1388 -1123 1388
rect -1089 -1388 -1077 1388
rect -1135 -1400 -1077 -1388
rect -977 1388 -919 1400
rect -977 -1388 -965 1388
rect -931 -1388 -919 1388
rect -977 -1400 -919 -1388
rect -819 1388 -761 1400
rect -819 -1388 -807 1388
rect -773 -1388 -761 1388
rect -819 -1400 -761 -1388
rect -661 1388 -603 1400
rect -661 -1388 -649 1388
rect -615 -1388 -603 1388
rect -661 -1400 -603 -1388
rect -503 1388 -445 1400
rect -503 -1388 -491 1388
rect -457 -1388 -445 1388
rect -503 -1400 -445 -1388
rect -345 1388 -287 1400
rect -345 -1388 -333 1388
rect -299 -1388 -287 1388
rect -345 -1400 -287 -1388
rect -187 1388 -129 1400
rect -187 -1388 -175 1388
rect -141 -1388 -129 1388
rect -187 -1400 -129 -1388
rect -29 1388 29 1400
rect -29 -1388 -17 1388
rect 17 -1388 29 1388
rect -29 -1400 29 -1388
rect 129 1388 187 1400
rect 129 -1388 141 1388
rect 175 -1388 187 1388
rect 129 -1400 187 -1388
rect 287 1388 345 1400
rect 287 -1388 299 1388
rect 333 -1388 345 1388
rect 287 -1400 345 -1388
rect 445 1388 503 1400
rect 445 -1388 457 1388
rect 491 -1388 503 1388
rect 445 -1400 503 -1388
rect 603 1388 661 1400
rect 603 -1388 615 1388
rect 649 -1388 661 1388
rect 603 -1400 661 -1388
rect 761 1388 819 1400
rect 761 -1388 773 1388
rect 807 -1388 819 1388
rect 761 -1400 819 -1388
rect 919 1388 977 1400
rect 919 -1388 931 1388
rect 965 -1388 977 1388
rect 919 -1400 977 -1388
rect 1077 1388 1135 1400
rect 1077 -1388 1089 1388
rect 1123 -1388 1135 1388
rect 1077 -1400 1135 -1388
rect 1235 1388 1293 1400
rect 1235 -1388 1247 1388
rect 1281 -1388 1293 1388
rect 1235 -1400 1293 -1388
rect 1393 1388 1451 1400
rect 1393 -1388 1405 1388
rect 1439 -1388 1451 1388
rect 1393 -1400 1451 -1388
rect 1551 1388 1609 1400
rect 1551 -1388 1563 1388
rect 1597 -1388 1609 1388
rect 1551 -1400 1609 -1388
rect 1709 1388 1767 1400
rect 1709 -1388 1721 1388
rect 1755 -1388 1767 1388
rect 1709 -1400 1767 -1388
rect 1867 1388 1925 1400
rect 1867 -1388 1879 1388
rect 1913 -1388 1925 1388
rect 1867 -1400 1925 -1388
rect 2025 1388 2083 1400
rect 2025 -1388 2037 1388
rect 2071 -1388 2083 1388
rect 2025 -1400 2083 -1388
rect 2183 1388 2241 1400
rect 2183 -1388 2195 1388
rect 2229 -1388 2241 1388
rect 2183 -1400 2241 -1388
rect 2341 1388 2399 1400
rect 2341 -1388 2353 1388
rect 2387 -1388 2399 1388
rect 2341 -1400 2399 -1388
rect 2499 1388 2557 1400
rect 2499 -1388 2511 1388
rect 2545 -1388 2557 1388
rect 2499 -1400 2557 -1388
<< ndiffc >>
rect -2545 -1388 -2511 1388
rect -2387 -1388 -2353 1388
rect -2229 -1388 -2195 1388
rect -2071 -1388 -2037 1388
rect -1913 -1388 -1879 1388
rect -1755 -1388 -1721 1388
rect -1597 -1388 -1563 1388
rect -1439 -1388 -1405 1388
rect -1281 -1388 -1247 1388
rect -1123 -1388 -1089 1388
rect -965 -1388 -931 1388
rect -807 -1388 -773 1388
rect -649 -1388 -615 1388
rect -491 -1388 -457 1388
rect -333 -1388 -299 1388
rect -175 -1388 -141 1388
rect -17 -1388 17 1388
rect 141 -1388 175 1388
rect 299 -1388 333 1388
rect 457 -1388 491 1388
rect 615 -1388 649 1388
rect 773 -1388 807 1388
rect 931 -1388 965 1388
rect 1089 -1388 1123 1388
rect 1247 -1388 1281 1388
rect 1405 -1388 1439 1388
rect 1563 -1388 1597 1388
rect 1721 -1388 1755 1388
rect 1879 -1388 1913 1388
rect 2037 -1388 2071 1388
rect 2195 -1388 2229 1388
rect 2353 -1388 2387 1388
rect 2511 -1388 2545 1388
<< psubdiff >>
rect -2659 1540 -2563 1574
rect 2563 1540 2659 1574
rect -2659 1478 -2625 1540
rect 2625 1478 2659 1540
rect -2659 -1540 -2625 -1478
rect 2625 -1540 2659 -1478
rect -2659 -1574 -2563 -1540
rect 2563 -1574 2659 -1540
<< psubdiffcont >>
rect -2563 1540 2563 1574
rect -2659 -1478 -2625 1478
rect 2625 -1478 2659 1478
rect -2563 -1574 2563 -1540
<< poly >>
rect -2499 1472 -2399 1488
rect -2499 1438 -2483 1472
rect -2415 1438 -2399 1472
rect -2499 1400 -2399 1438
rect -2341 1472 -2241 1488
rect -2341 1438 -2325 1472
rect -2257 1438 -2241 1472
rect -2341 1400 -2241 1438
rect -2183 1472 -2083 1488
rect -2183 1438 -2167 1472
rect -2099 1438 -2083 1472
rect -2183 1400 -2083 1438
rect -2025 1472 -1925 1488
rect -2025 1438 -2009 1472
rect -1941 1438 -1925 1472
rect -2025 1400 -1925 1438
rect -1867 1472 -1767 1488
rect -1867 1438 -1851 1472
rect -1783 1438 -1767 1472
rect -1867 1400 -1767 1438
rect -1709 1472 -1609 1488
rect -1709 1438 -1693 1472
rect -1625 1438 -1609 1472
rect -1709 1400 -1609 1438
rect -1551 1472 -1451 1488
rect -1551 1438 -1535 1472
rect -1467 1438 -1451 1472
rect -1551 1400 -1451 1438
rect -1393 1472 -1293 1488
rect -1393 1438 -1377 1472
rect -1309 1438 -1293 1472
rect -1393 1400 -1293 1438
rect -1235 1472 -1135 1488
rect -1235 1438 -1219 1472
rect -1151 1438 -1135 1472
rect -1235 1400 -1135 1438
rect -1077 1472 -977 1488
rect -1077 1438 -1061 1472
rect -993 1438 -977 1472
rect -1077 1400 -977 1438
rect -919 1472 -819 1488
rect -919 1438 -903 1472
rect -835 1438 -819 1472
rect -919 1400 -819 1438
rect -761 1472 -661 1488
rect -761 1438 -745 1472
rect -677 1438 -661 1472
rect -761 1400 -661 1438
rect -603 1472 -503 1488
rect -603 1438 -587 1472
rect -519 1438 -503 1472
rect -603 1400 -503 1438
rect -445 1472 -345 1488
rect -445 1438 -429 1472
rect -361 1438 -345 1472
rect -445 1400 -345 1438
rect -287 1472 -187 1488
rect -287 1438 -271 1472
rect -203 1438 -187 1472
rect -287 1400 -187 1438
rect -129 1472 -29 1488
rect -129 1438 -113 1472
rect -45 1438 -29 1472
rect -129 1400 -29 1438
rect 29 1472 129 1488
rect 29 1438 45 1472
rect 113 1438 129 1472
rect 29 1400 129 1438
rect 187 1472 287 1488
rect 187 1438 203 1472
rect 271 1438 287 1472
rect 187 1400 287 1438
rect 345 1472 445 1488
rect 345 1438 361 1472
rect 429 1438 445 1472
rect 345 1400 445 1438
rect 503 1472 603 1488
rect 503 1438 519 1472
rect 587 1438 603 1472
rect 503 1400 603 1438
rect 661 1472 761 1488
rect 661 1438 677 1472
rect 745 1438 761 1472
rect 661 1400 761 1438
rect 819 1472 919 1488
rect 819 1438 835 1472
rect 903 1438 919 1472
rect 819 1400 919 1438
rect 977 1472 1077 1488
rect 977 1438 993 1472
rect 1061 1438 1077 1472
rect 977 1400 1077 1438
rect 1135 1472 1235 1488
rect 1135 1438 1151 1472
rect 1219 1438 1235 1472
rect 1135 1400 1235 1438
rect 1293 1472 1393 1488
rect 1293 1438 1309 1472
rect 1377 1438 1393 1472
rect 1293 1400 1393 1438
rect 1451 1472 1551 1488
rect 1451 1438 1467 1472
rect 1535 1438 1551 1472
rect 1451 1400 1551 1438
rect 1609 1472 1709 1488
rect 1609 1438 1625 1472
rect 1693 1438 1709 1472
rect 1609 1400 1709 1438
rect 1767 1472 1867 1488
rect 1767 1438 1783 1472
rect 1851 1438 1867 1472
rect 1767 1400 1867 1438
rect 1925 1472 2025 1488
rect 1925 1438 1941 1472
rect 2009 1438 2025 1472
rect 1925 1400 2025 1438
rect 2083 1472 2183 1488
rect 2083 1438 2099 1472
rect 2167 1438 2183 1472
rect 2083 1400 2183 1438
rect 2241 1472 2341 1488
rect 2241 1438 2257 1472
rect 2325 1438 2341 1472
rect 2241 1400 2341 1438
rect 2399 1472 2499 1488
rect 2399 1438 2415 1472
rect 2483 1438 2499 1472
rect 2399 1400 2499 1438
rect -2499 -1438 -2399 -1400
rect -2499 -1472 -2483 -1438
rect -2415 -1472 -2399 -1438
rect -2499 -1488 -2399 -1472
rect -2341 -1438 -2241 -1400
rect -2341 -1472 -2325 -1438
rect -2257 -1472 -2241 -1438
rect -2341 -1488 -2241 -1472
rect -2183 -1438 -2083 -1400
rect -2183 -1472 -2167 -1438
rect -2099 -1472 -2083 -1438
rect -2183 -1488 -2083 -1472
rect -2025 -1438 -1925 -1400
rect -2025 -1472 -2009 -1438
rect -1941 -1472 -1925 -1438
rect -2025 -1488 -1925 -1472
rect -1867 -1438 -1767 -1400
rect -1867 -1472 -1851 -1438
rect -1783 -1472 -1767 -1438
rect -1867 -1488 -1767 -1472
rect -1709 -1438 -1609 -1400
rect -1709 -1472 -1693 -1438
rect -1625 -1472 -1609 -1438
rect -1709 -1488 -1609 -1472
rect -1551 -1438 -1451 -1400
rect -1551 -1472 -1535 -1438
rect -1467 -1472 -1451 -1438
rect -1551 -1488 -1451 -1472
rect -1393 -1438 -1293 -1400
rect -1393 -1472 -1377 -1438
rect -1309 -1472 -1293 -1438
rect -1393 -1488 -1293 -1472
rect -1235 -1438 -1135 -1400
rect -1235 -1472 -1219 -1438
rect -1151 -1472 -1135 -1438
rect -1235 -1488 -1135 -1472
rect -1077 -1438 -977 -1400
rect -1077 -1472 -1061 -1438
rect -993 -1472 -977 -1438
rect -1077 -1488 -977 -1472
rect -919 -1438 -819 -1400
rect -919 -1472 -903 -1438
rect -835 -1472 -819 -1438
rect -919 -1488 -819 -1472
rect -761 -1438 -661 -1400
rect -761 -1472 -745 -1438
rect -677 -1472 -661 -1438
rect -761 -1488 -661 -1472
rect -603 -1438 -503 -1400
rect -603 -1472 -587 -1438
rect -519 -1472 -503 -1438
rect -603 -1488 -503 -1472
rect -445 -1438 -345 -1400
rect -445 -1472 -429 -1438
rect -361 -1472 -345 -1438
rect -445 -1488 -345 -1472
rect -287 -1438 -187 -1400
rect -287 -1472 -271 -1438
rect -203 -1472 -187 -1438
rect -287 -1488 -187 -1472
rect -129 -1438 -29 -1400
rect -129 -1472 -113 -1438
rect -45 -1472 -29 -1438
rect -129 -1488 -29 -1472
rect 29 -1438 129 -1400
rect 29 -1472 45 -1438
rect 113 -1472 129 -1438
rect 29 -1488 129 -1472
rect 187 -1438 287 -1400
rect 187 -1472 203 -1438
rect 271 -1472 287 -1438
rect 187 -1488 287 -1472
rect 345 -1438 445 -1400
rect 345 -1472 361 -1438
rect 429 -1472 445 -1438
rect 345 -1488 445 -1472
rect 503 -1438 603 -1400
rect 503 -1472 519 -1438
rect 587 -1472 603 -1438
rect 503 -1488 603 -1472
rect 661 -1438 761 -1400
rect 661 -1472 677 -1438
rect 745 -1472 761 -1438
rect 661 -1488 761 -1472
rect 819 -1438 919 -1400
rect 819 -1472 835 -1438
rect 903 -1472 919 -1438
rect 819 -1488 919 -1472
rect 977 -1438 1077 -1400
rect 977 -1472 993 -1438
rect 1061 -1472 1077 -1438
rect 977 -1488 1077 -1472
rect 1135 -1438 1235 -1400
rect 1135 -1472 1151 -1438
rect 1219 -1472 1235 -1438
rect 1135 -1488 1235 -1472
rect 1293 -1438 1393 -1400
rect 1293 -1472 1309 -1438
rect 1377 -1472 1393 -1438
rect 1293 -1488 1393 -1472
rect 1451 -1438 1551 -1400
rect 1451 -1472 1467 -1438
rect 1535 -1472 1551 -1438
rect 1451 -1488 1551 -1472
rect 1609 -1438 1709 -1400
rect 1609 -1472 1625 -1438
rect 1693 -1472 1709 -1438
rect 1609 -1488 1709 -1472
rect 1767 -1438 1867 -1400
rect 1767 -1472 1783 -1438
rect 1851 -1472 1867 -1438
rect 1767 -1488 1867 -1472
rect 1925 -1438 2025 -1400
rect 1925 -1472 1941 -1438
rect 2009 -1472 2025 -1438
rect 1925 -1488 2025 -1472
rect 2083 -1438 2183 -1400
rect 2083 -1472 2099 -1438
rect 2167 -1472 2183 -1438
rect 2083 -1488 2183 -1472
rect 2241 -1438 2341 -1400
rect 2241 -1472 2257 -1438
rect 2325 -1472 2341 -1438
rect 2241 -1488 2341 -1472
rect 2399 -1438 2499 -1400
rect 2399 -1472 2415 -1438
rect 2483 -1472 2499 -1438
rect 2399 -1488 2499 -1472
<< polycont >>
rect -2483 1438 -2415 1472
rect -2325 1438 -2257 1472
rect -2167 1438 -2099 1472
rect -2009 1438 -1941 1472
rect -1851 1438 -1783 1472
rect -1693 1438 -1625 1472
rect -1535 1438 -1467 1472
rect -1377 1438 -1309 1472
rect -1219 1438 -1151 1472
rect -1061 1438 -993 1472
rect -903 1438 -835 1472
rect -745 1438 -677 1472
rect -587 1438 -519 1472
rect -429 1438 -361 1472
rect -271 1438 -203 1472
rect -113 1438 -45 1472
rect 45 1438 113 1472
rect 203 1438 271 1472
rect 361 1438 429 1472
rect 519 1438 587 1472
rect 677 1438 745 1472
rect 835 1438 903 1472
rect 993 1438 1061 1472
rect 1151 1438 1219 1472
rect 1309 1438 1377 1472
rect 1467 1438 1535 1472
rect 1625 1438 1693 1472
rect 1783 1438 1851 1472
rect 1941 1438 2009 1472
rect 2099 1438 2167 1472
rect 2257 1438 2325 1472
rect 2415 1438 2483 1472
rect -2483 -1472 -2415 -1438
rect -2325 -1472 -2257 -1438
rect -2167 -1472 -2099 -1438
rect -2009 -1472 -1941 -1438
rect -1851 -1472 -1783 -1438
rect -1693 -1472 -1625 -1438
rect -1535 -1472 -1467 -1438
rect -1377 -1472 -1309 -1438
rect -1219 -1472 -1151 -1438
rect -1061 -1472 -993 -1438
rect -903 -1472 -835 -1438
rect -745 -1472 -677 -1438
rect -587 -1472 -519 -1438
rect -429 -1472 -361 -1438
rect -271 -1472 -203 -1438
rect -113 -1472 -45 -1438
rect 45 -1472 113 -1438
rect 203 -1472 271 -1438
rect 361 -1472 429 -1438
rect 519 -1472 587 -1438
rect 677 -1472 745 -1438
rect 835 -1472 903 -1438
rect 993 -1472 1061 -1438
rect 1151 -1472 1219 -1438
rect 1309 -1472 1377 -1438
rect 1467 -1472 1535 -1438
rect 1625 -1472 1693 -1438
rect 1783 -1472 1851 -1438
rect 1941 -1472 2009 -1438
rect 2099 -1472 2167 -1438
rect 2257 -1472 2325 -1438
rect 2415 -1472 2483 -1438
<< locali >>
rect -2659 1540 -2563 1574
rect 2563 1540 2659 1574
rect -2659 1478 -2625 1540
rect 2625 1478 2659 1540
rect -2499 1438 -2483 1472
rect -2415 1438 -2399 1472
rect -2341 1438 -2325 1472
rect -2257 1438 -2241 1472
rect -2183 1438 -2167 1472
rect -2099 1438 -2083 1472
rect -2025 1438 -2009 1472
rect -1941 1438 -1925 1472
rect -1867 1438 -1851 1472
rect -1783 1438 -1767 1472
rect -1709 1438 -1693 1472
rect -1625 1438 -1609 1472
rect -1551 1438 -1535 1472
rect -1467 1438 -1451 1472
rect -1393 1438 -1377 1472
rect -1309 1438 -1293 1472
rect -1235 1438 -1219 1472
rect -1151 1438 -1135 1472
rect -1077 1438 -1061 1472
rect -993 1438 -977 1472
rect -919 1438 -903 1472
rect -835 1438 -819 1472
rect -761 1438 -745 1472
rect -677 1438 -661 1472
rect -603 1438 -587 1472
rect -519 1438 -503 1472
rect -445 1438 -429 1472
rect -361 1438 -345 1472
rect -287 1438 -271 1472
rect -203 1438 -187 1472
rect -129 1438 -113 1472
rect -45 1438 -29 1472
rect 29 1438 45 1472
rect 113 1438 129 1472
rect 187 1438 203 1472
rect 271 1438 287 1472
rect 345 1438 361 1472
rect 429 1438 445 1472
rect 503 1438 519 1472
rect 587 1438 603 1472
rect 661 1438 677 1472
rect 745 1438 761 1472
rect 819 1438 835 1472
rect 903 1438 919 1472
rect 977 1438 993 1472
rect 1061 1438 1077 1472
rect 1135 1438 1151 1472
rect 1219 1438 1235 1472
rect 1293 1438 1309 1472
rect 1377 1438 1393 1472
rect 1451 1438 1467 1472
rect 1535 1438 1551 1472
rect 1609 1438 1625 1472
rect 1693 1438 1709 1472
rect 1767 1438 1783 1472
rect 1851 1438 1867 1472
rect 1925 1438 1941 1472
rect 2009 1438 2025 1472
rect 2083 1438 2099 1472
rect 2167 1438 2183 1472
rect 2241 1438 2257 1472
rect 2325 1438 2341 1472
rect 2399 1438 2415 1472
rect 2483 1438 2499 1472
rect -2545 1388 -2511 1404
rect -2545 -1404 -2511 -1388
rect -2387 1388 -2353 1404
rect -2387 -1404 -2353 -1388
rect -2229 1388 -2195 1404
rect -2229 -1404 -2195 -1388
rect -2071 1388 -2037 1404
rect -2071 -1404 -2037 -1388
rect -1913 1388 -1879 1404
rect -1913 -1404 -1879 -1388
rect -1755 1388 -1721 1404
rect -1755 -1404 -1721 -1388
rect -1597 1388 -1563 1404
rect -1597 -1404 -1563 -1388
rect -1439 1388 -1405 1404
rect -1439 -1404 -1405 -1388
rect -1281 1388 -1247 1404
rect -1281 -1404 -1247 -1388
rect -1123 1388 -1089 1404
rect -1123 -1404 -1089 -1388
rect -965 1388 -931 1404
rect -965 -1404 -931 -1388
rect -807 1388 -773 1404
rect -807 -1404 -773 -1388
rect -649 1388 -615 1404
rect -649 -1404 -615 -1388
rect -491 1388 -457 1404
rect -491 -1404 -457 -1388
rect -333 1388 -299 1404
rect -333 -1404 -299 -1388
rect -175 1388 -141 1404
rect -175 -1404 -141 -1388
rect -17 1388 17 1404
rect -17 -1404 17 -1388
rect 141 1388 175 1404
rect 141 -1404 175 -1388
rect 299 1388 333 1404
rect 299 -1404 333 -1388
rect 457 1388 491 1404
rect 457 -1404 491 -1388
rect 615 1388 649 1404
rect 615 -1404 649 -1388
rect 773 1388 807 1404
rect 773 -1404 807 -1388
rect 931 1388 965 1404
rect 931 -1404 965 -1388
rect 1089 1388 1123 1404
rect 1089 -1404 1123 -1388
rect 1247 1388 1281 1404
rect 1247 -1404 1281 -1388
rect 1405 1388 1439 1404
rect 1405 -1404 1439 -1388
rect 1563 1388 1597 1404
rect 1563 -1404 1597 -1388
rect 1721 1388 1755 1404
rect 1721 -1404 1755 -1388
rect 1879 1388 1913 1404
rect 1879 -1404 1913 -1388
rect 2037 1388 2071 1404
rect 2037 -1404 2071 -1388
rect 2195 1388 2229 1404
rect 2195 -1404 2229 -1388
rect 2353 1388 2387 1404
rect 2353 -1404 2387 -1388
rect 2511 1388 2545 1404
rect 2511 -1404 2545 -1388
rect -2499 -1472 -2483 -1438
rect -2415 -1472 -2399 -1438
rect -2341 -1472 -2325 -1438
rect -2257 -1472 -2241 -1438
rect -2183 -1472 -2167 -1438
rect -2099 -1472 -2083 -1438
rect -2025 -1472 -2009 -1438
rect -1941 -1472 -1925 -1438
rect -1867 -1472 -1851 -1438
rect -1783 -1472 -1767 -1438
rect -1709 -1472 -1693 -1438
rect -1625 -1472 -1609 -1438
rect -1551 -1472 -1535 -1438
rect -1467 -1472 -1451 -1438
rect -1393 -1472 -1377 -1438
rect -1309 -1472 -1293 -1438
rect -1235 -1472 -1219 -1438
rect -1151 -1472 -1135 -1438
rect -1077 -1472 -1061 -1438
rect -993 -1472 -977 -1438
rect -919 -1472 -903 -1438
rect -835 -1472 -819 -1438
rect -761 -1472 -745 -1438
rect -677 -1472 -661 -1438
rect -603 -1472 -587 -1438
rect -519 -1472 -503 -1438
rect -445 -1472 -429 -1438
rect -361 -1472 -345 -1438
rect -287 -1472 -271 -1438
rect -203 -1472 -187 -1438
rect -129 -1472 -113 -1438
rect -45 -1472 -29 -1438
rect 29 -1472 45 -1438
rect 113 -1472 129 -1438
rect 187 -1472 203 -1438
rect 271 -1472 287 -1438
rect 345 -1472 361 -1438
rect 429 -1472 445 -1438
rect 503 -1472 519 -1438
rect 587 -1472 603 -1438
rect 661 -1472 677 -1438
rect 745 -1472 761 -1438
rect 819 -1472 835 -1438
rect 903 -1472 919 -1438
rect 977 -1472 993 -1438
rect 1061 -1472 1077 -1438
rect 1135 -1472 1151 -1438
rect 1219 -1472 1235 -1438
rect 1293 -1472 1309 -1438
rect 1377 -1472 1393 -1438
rect 1451 -1472 1467 -1438
rect 1535 -1472 1551 -1438
rect 1609 -1472 1625 -1438
rect 1693 -1472 1709 -1438
rect 1767 -1472 1783 -1438
rect 1851 -1472 1867 -1438
rect 1925 -1472 1941 -1438
rect 2009 -1472 2025 -1438
rect 2083 -1472 2099 -1438
rect 2167 -1472 2183 -1438
rect 2241 -1472 2257 -1438
rect 2325 -1472 2341 -1438
rect 2399 -1472 2415 -1438
rect 2483 -1472 2499 -1438
rect -2659 -1574 -2625 -1478
rect 2625 -1574 2659 -1478
<< viali >>
rect -2483 1438 -2415 1472
rect -2325 1438 -2257 1472
rect -2167 1438 -2099 1472
rect -2009 1438 -1941 1472
rect -1851 1438 -1783 1472
rect -1693 1438 -1625 1472
rect -1535 1438 -1467 1472
rect -1377 1438 -1309 1472
rect -1219 1438 -1151 1472
rect -1061 1438 -993 1472
rect -903 1438 -835 1472
rect -745 1438 -677 1472
rect -587 1438 -519 1472
rect -429 1438 -361 1472
rect -271 1438 -203 1472
rect -113 1438 -45 1472
rect 45 1438 113 1472
rect 203 1438 271 1472
rect 361 1438 429 1472
rect 519 1438 587 1472
rect 677 1438 745 1472
rect 835 1438 903 1472
rect 993 1438 1061 1472
rect 1151 1438 1219 1472
rect 1309 1438 1377 1472
rect 1467 1438 1535 1472
rect 1625 1438 1693 1472
rect 1783 1438 1851 1472
rect 1941 1438 2009 1472
rect 2099 1438 2167 1472
rect 2257 1438 2325 1472
rect 2415 1438 2483 1472
rect -2545 -1388 -2511 1388
rect -2387 -1388 -2353 1388
rect -2229 -1388 -2195 1388
rect -2071 -1388 -2037 1388
rect -1913 -1388 -1879 1388
rect -1755 -1388 -1721 1388
rect -1597 -1388 -1563 1388
rect -1439 -1388 -1405 1388
rect -1281 -1388 -1247 1388
rect -1123 -1388 -1089 1388
rect -965 -1388 -931 1388
rect -807 -1388 -773 1388
rect -649 -1388 -615 1388
rect -491 -1388 -457 1388
rect -333 -1388 -299 1388
rect -175 -1388 -141 1388
rect -17 -1388 17 1388
rect 141 -1388 175 1388
rect 299 -1388 333 1388
rect 457 -1388 491 1388
rect 615 -1388 649 1388
rect 773 -1388 807 1388
rect 931 -1388 965 1388
rect 1089 -1388 1123 1388
rect 1247 -1388 1281 1388
rect 1405 -1388 1439 1388
rect 1563 -1388 1597 1388
rect 1721 -1388 1755 1388
rect 1879 -1388 1913 1388
rect 2037 -1388 2071 1388
rect 2195 -1388 2229 1388
rect 2353 -1388 2387 1388
rect 2511 -1388 2545 1388
rect -2483 -1472 -2415 -1438
rect -2325 -1472 -2257 -1438
rect -2167 -1472 -2099 -1438
rect -2009 -1472 -1941 -1438
rect -1851 -1472 -1783 -1438
rect -1693 -1472 -1625 -1438
rect -1535 -1472 -1467 -1438
rect -1377 -1472 -1309 -1438
rect -1219 -1472 -1151 -1438
rect -1061 -1472 -993 -1438
rect -903 -1472 -835 -1438
rect -745 -1472 -677 -1438
rect -587 -1472 -519 -1438
rect -429 -1472 -361 -1438
rect -271 -1472 -203 -1438
rect -113 -1472 -45 -1438
rect 45 -1472 113 -1438
rect 203 -1472 271 -1438
rect 361 -1472 429 -1438
rect 519 -1472 587 -1438
rect 677 -1472 745 -1438
rect 835 -1472 903 -1438
rect 993 -1472 1061 -1438
rect 1151 -1472 1219 -1438
rect 1309 -1472 1377 -1438
rect 1467 -1472 1535 -1438
rect 1625 -1472 1693 -1438
rect 1783 -1472 1851 -1438
rect 1941 -1472 2009 -1438
rect 2099 -1472 2167 -1438
rect 2257 -1472 2325 -1438
rect 2415 -1472 2483 -1438
rect -2625 -1574 -2563 -1540
rect -2563 -1574 2563 -1540
rect 2563 -1574 2625 -1540
<< metal1 >>
rect -2495 1472 -2403 1478
rect -2495 1438 -2483 1472
rect -2415 1438 -2403 1472
rect -2495 1432 -2403 1438
rect -2337 1472 -2245 1478
rect -2337 1438 -2325 1472
rect -2257 1438 -2245 1472
rect -2337 1432 -2245 1438
rect -2179 1472 -2087 1478
rect -2179 1438 -2167 1472
rect -2099 1438 -2087 1472
rect -2179 1432 -2087 1438
rect -2021 1472 -1929 1478
rect -2021 1438 -2009 1472
rect -1941 1438 -1929 1472
rect -2021 1432 -1929 1438
rect -1863 1472 -1771 1478
rect -1863 1438 -1851 1472
rect -1783 1438 -1771 1472
rect -1863 1432 -1771 1438
rect -1705 1472 -1613 1478
rect -1705 1438 -1693 1472
rect -1625 1438 -1613 1472
rect -1705 1432 -1613 1438
rect -1547 1472 -1455 1478
rect -1547 1438 -1535 1472
rect -1467 1438 -1455 1472
rect -1547 1432 -1455 1438
rect -1389 1472 -1297 1478
rect -1389 1438 -1377 1472
rect -1309 1438 -1297 1472
rect -1389 1432 -1297 1438
rect -1231 1472 -1139 1478
rect -1231 1438 -1219 1472
rect -1151 1438 -1139 1472
rect -1231 1432 -1139 1438
rect -1073 1472 -981 1478
rect -1073 1438 -1061 1472
rect -993 1438 -981 1472
rect -1073 1432 -981 1438
rect -915 1472 -823 1478
rect -915 1438 -903 1472
rect -835 1438 -823 1472
rect -915 1432 -823 1438
rect -757 1472 -665 1478
rect -757 1438 -745 1472
rect -677 1438 -665 1472
rect -757 1432 -665 1438
rect -599 1472 -507 1478
rect -599 1438 -587 1472
rect -519 1438 -507 1472
rect -599 1432 -507 1438
rect -441 1472 -349 1478
rect -441 1438 -429 1472
rect -361 1438 -349 1472
rect -441 1432 -349 1438
rect -283 1472 -191 1478
rect -283 1438 -271 1472
rect -203 1438 -191 1472
rect -283 1432 -191 1438
rect -125 1472 -33 1478
rect -125 1438 -113 1472
rect -45 1438 -33 1472
rect -125 1432 -33 1438
rect 33 1472 125 1478
rect 33 1438 45 1472
rect 113 1438 125 1472
rect 33 1432 125 1438
rect 191 1472 283 1478
rect 191 1438 203 1472
rect 271 1438 283 1472
rect 191 1432 283 1438
rect 349 1472 441 1478
rect 349 1438 361 1472
rect 429 1438 441 1472
rect 349 1432 441 1438
rect 507 1472 599 1478
rect 507 1438 519 1472
rect 587 1438 599 1472
rect 507 1432 599 1438
rect 665 1472 757 1478
rect 665 1438 677 1472
rect 745 1438 757 1472
rect 665 1432 757 1438
rect 823 1472 915 1478
rect 823 1438 835 1472
rect 903 1438 915 1472
rect 823 1432 915 1438
rect 981 1472 1073 1478
rect 981 1438 993 1472
rect 1061 1438 1073 1472
rect 981 1432 1073 1438
rect 1139 1472 1231 1478
rect 1139 1438 1151 1472
rect 1219 1438 1231 1472
rect 1139 1432 1231 1438
rect 1297 1472 1389 1478
rect 1297 1438 1309 1472
rect 1377 1438 1389 1472
rect 1297 1432 1389 1438
rect 1455 1472 1547 1478
rect 1455 1438 1467 1472
rect 1535 1438 1547 1472
rect 1455 1432 1547 1438
rect 1613 1472 1705 1478
rect 1613 1438 1625 1472
rect 1693 1438 1705 1472
rect 1613 1432 1705 1438
rect 1771 1472 1863 1478
rect 1771 1438 1783 1472
rect 1851 1438 1863 1472
rect 1771 1432 1863 1438
rect 1929 1472 2021 1478
rect 1929 1438 1941 1472
rect 2009 1438 2021 1472
rect 1929 1432 2021 1438
rect 2087 1472 2179 1478
rect 2087 1438 2099 1472
rect 2167 1438 2179 1472
rect 2087 1432 2179 1438
rect 2245 1472 2337 1478
rect 2245 1438 2257 1472
rect 2325 1438 2337 1472
rect 2245 1432 2337 1438
rect 2403 1472 2495 1478
rect 2403 1438 2415 1472
rect 2483 1438 2495 1472
rect 2403 1432 2495 1438
rect -2551 1388 -2505 1400
rect -2551 -1388 -2545 1388
rect -2511 -1388 -2505 1388
rect -2551 -1400 -2505 -1388
rect -2393 1388 -2347 1400
rect -2393 -1388 -2387 1388
rect -2353 -1388 -2347 1388
rect -2393 -1400 -2347 -1388
rect -2235 1388 -2189 1400
rect -2235 -1388 -2229 1388
rect -2195 -1388 -2189 1388
rect -2235 -1400 -2189 -1388
rect -2077 1388 -2031 1400
rect -2077 -1388 -2071 1388
rect -2037 -1388 -2031 1388
rect -2077 -1400 -2031 -1388
rect -1919 1388 -1873 1400
rect -1919 -1388 -1913 1388
rect -1879 -1388 -1873 1388
rect -1919 -1400 -1873 -1388
rect -1761 1388 -1715 1400
rect -1761 -1388 -1755 1388
rect -1721 -1388 -1715 1388
rect -1761 -1400 -1715 -1388
rect -1603 1388 -1557 1400
rect -1603 -1388 -1597 1388
rect -1563 -1388 -1557 1388
rect -1603 -1400 -1557 -1388
rect -1445 1388 -1399 1400
rect -1445 -1388 -1439 1388
rect -1405 -1388 -1399 1388
rect -1445 -1400 -1399 -1388
rect -1287 1388 -1241 1400
rect -1287 -1388 -1281 1388
rect -1247 -1388 -1241 1388
rect -1287 -1400 -1241 -1388
rect -1129 1388 -1083 1400
rect -1129 -1388 -1123 1388
rect -1089 -1388 -1083 1388
rect -1129 -1400 -1083 -1388
rect -971 1388 -925 1400
rect -971 -1388 -965 1388
rect -931 -1388 -925 1388
rect -971 -1400 -925 -1388
rect -813 1388 -767 1400
rect -813 -1388 -807 1388
rect -773 -1388 -767 1388
rect -813 -1400 -767 -1388
rect -655 1388 -609 1400
rect -655 -1388 -649 1388
rect -615 -1388 -609 1388
rect -655 -1400 -609 -1388
rect -497 1388 -451 1400
rect -497 -1388 -491 1388
rect -457 -1388 -451 1388
rect -497 -1400 -451 -1388
rect -339 1388 -293 1400
rect -339 -1388 -333 1388
rect -299 -1388 -293 1388
rect -339 -1400 -293 -1388
rect -181 1388 -135 1400
rect -181 -1388 -175 1388
rect -141 -1388 -135 1388
rect -181 -1400 -135 -1388
rect -23 1388 23 1400
rect -23 -1388 -17 1388
rect 17 -1388 23 1388
rect -23 -1400 23 -1388
rect 135 1388 181 1400
rect 135 -1388 141 1388
rect 175 -1388 181 1388
rect 135 -1400 181 -1388
rect 293 1388 339 1400
rect 293 -1388 299 1388
rect 333 -1388 339 1388
rect 293 -1400 339 -1388
rect 451 1388 497 1400
rect 451 -1388 457 1388
rect 491 -1388 497 1388
rect 451 -1400 497 -1388
rect 609 1388 655 1400
rect 609 -1388 615 1388
rect 649 -1388 655 1388
rect 609 -1400 655 -1388
rect 767 1388 813 1400
rect 767 -1388 773 1388
rect 807 -1388 813 1388
rect 767 -1400 813 -1388
rect 925 1388 971 1400
rect 925 -1388 931 1388
rect 965 -1388 971 1388
rect 925 -1400 971 -1388
rect 1083 1388 1129 1400
rect 1083 -1388 1089 1388
rect 1123 -1388 1129 1388
rect 1083 -1400 1129 -1388
rect 1241 1388 1287 1400
rect 1241 -1388 1247 1388
rect 1281 -1388 1287 1388
rect 1241 -1400 1287 -1388
rect 1399 1388 1445 1400
rect 1399 -1388 1405 1388
rect 1439 -1388 1445 1388
rect 1399 -1400 1445 -1388
rect 1557 1388 1603 1400
rect 1557 -1388 1563 1388
rect 1597 -1388 1603 1388
rect 1557 -1400 1603 -1388
rect 1715 1388 1761 1400
rect 1715 -1388 1721 1388
rect 1755 -1388 1761 1388
rect 1715 -1400 1761 -1388
rect 1873 1388 1919 1400
rect 1873 -1388 1879 1388
rect 1913 -1388 1919 1388
rect 1873 -1400 1919 -1388
rect 2031 1388 2077 1400
rect 2031 -1388 2037 1388
rect 2071 -1388 2077 1388
rect 2031 -1400 2077 -1388
rect 2189 1388 2235 1400
rect 2189 -1388 2195 1388
rect 2229 -1388 2235 1388
rect 2189 -1400 2235 -1388
rect 2347 1388 2393 1400
rect 2347 -1388 2353 1388
rect 2387 -1388 2393 1388
rect 2347 -1400 2393 -1388
rect 2505 1388 2551 1400
rect 2505 -1388 2511 1388
rect 2545 -1388 2551 1388
rect 2505 -1400 2551 -1388
rect -2495 -1438 -2403 -1432
rect -2495 -1472 -2483 -1438
rect -2415 -1472 -2403 -1438
rect -2495 -1478 -2403 -1472
rect -2337 -1438 -2245 -1432
rect -2337 -1472 -2325 -1438
rect -2257 -1472 -2245 -1438
rect -2337 -1478 -2245 -1472
rect -2179 -1438 -2087 -1432
rect -2179 -1472 -2167 -1438
rect -2099 -1472 -2087 -1438
rect -2179 -1478 -2087 -1472
rect -2021 -1438 -1929 -1432
rect -2021 -1472 -2009 -1438
rect -1941 -1472 -1929 -1438
rect -2021 -1478 -1929 -1472
rect -1863 -1438 -1771 -1432
rect -1863 -1472 -1851 -1438
rect -1783 -1472 -1771 -1438
rect -1863 -1478 -1771 -1472
rect -1705 -1438 -1613 -1432
rect -1705 -1472 -1693 -1438
rect -1625 -1472 -1613 -1438
rect -1705 -1478 -1613 -1472
rect -1547 -1438 -1455 -1432
rect -1547 -1472 -1535 -1438
rect -1467 -1472 -1455 -1438
rect -1547 -1478 -1455 -1472
rect -1389 -1438 -1297 -1432
rect -1389 -1472 -1377 -1438
rect -1309 -1472 -1297 -1438
rect -1389 -1478 -1297 -1472
rect -1231 -1438 -1139 -1432
rect -1231 -1472 -1219 -1438
rect -1151 -1472 -1139 -1438
rect -1231 -1478 -1139 -1472
rect -1073 -1438 -981 -1432
rect -1073 -1472 -1061 -1438
rect -993 -1472 -981 -1438
rect -1073 -1478 -981 -1472
rect -915 -1438 -823 -1432
rect -915 -1472 -903 -1438
rect -835 -1472 -823 -1438
rect -915 -1478 -823 -1472
rect -757 -1438 -665 -1432
rect -757 -1472 -745 -1438
rect -677 -1472 -665 -1438
rect -757 -1478 -665 -1472
rect -599 -1438 -507 -1432
rect -599 -1472 -587 -1438
rect -519 -1472 -507 -1438
rect -599 -1478 -507 -1472
rect -441 -1438 -349 -1432
rect -441 -1472 -429 -1438
rect -361 -1472 -349 -1438
rect -441 -1478 -349 -1472
rect -283 -1438 -191 -1432
rect -283 -1472 -271 -1438
rect -203 -1472 -191 -1438
rect -283 -1478 -191 -1472
rect -125 -1438 -33 -1432
rect -125 -1472 -113 -1438
rect -45 -1472 -33 -1438
rect -125 -1478 -33 -1472
rect 33 -1438 125 -1432
rect 33 -1472 45 -1438
rect 113 -1472 125 -1438
rect 33 -1478 125 -1472
rect 191 -1438 283 -1432
rect 191 -1472 203 -1438
rect 271 -1472 283 -1438
rect 191 -1478 283 -1472
rect 349 -1438 441 -1432
rect 349 -1472 361 -1438
rect 429 -1472 441 -1438
rect 349 -1478 441 -1472
rect 507 -1438 599 -1432
rect 507 -1472 519 -1438
rect 587 -1472 599 -1438
rect 507 -1478 599 -1472
rect 665 -1438 757 -1432
rect 665 -1472 677 -1438
rect 745 -1472 757 -1438
rect 665 -1478 757 -1472
rect 823 -1438 915 -1432
rect 823 -1472 835 -1438
rect 903 -1472 915 -1438
rect 823 -1478 915 -1472
rect 981 -1438 1073 -1432
rect 981 -1472 993 -1438
rect 1061 -1472 1073 -1438
rect 981 -1478 1073 -1472
rect 1139 -1438 1231 -1432
rect 1139 -1472 1151 -1438
rect 1219 -1472 1231 -1438
rect 1139 -1478 1231 -1472
rect 1297 -1438 1389 -1432
rect 1297 -1472 1309 -1438
rect 1377 -1472 1389 -1438
rect 1297 -1478 1389 -1472
rect 1455 -1438 1547 -1432
rect 1455 -1472 1467 -1438
rect 1535 -1472 1547 -1438
rect 1455 -1478 1547 -1472
rect 1613 -1438 1705 -1432
rect 1613 -1472 1625 -1438
rect 1693 -1472 1705 -1438
rect 1613 -1478 1705 -1472
rect 1771 -1438 1863 -1432
rect 1771 -1472 1783 -1438
rect 1851 -1472 1863 -1438
rect 1771 -1478 1863 -1472
rect 1929 -1438 2021 -1432
rect 1929 -1472 1941 -1438
rect 2009 -1472 2021 -1438
rect 1929 -1478 2021 -1472
rect 2087 -1438 2179 -1432
rect 2087 -1472 2099 -1438
rect 2167 -1472 2179 -1438
rect 2087 -1478 2179 -1472
rect 2245 -1438 2337 -1432
rect 2245 -1472 2257 -1438
rect 2325 -1472 2337 -1438
rect 2245 -1478 2337 -1472
rect 2403 -1438 2495 -1432
rect 2403 -1472 2415 -1438
rect 2483 -1472 2495 -1438
rect 2403 -1478 2495 -1472
rect -2637 -1540 2637 -1534
rect -2637 -1574 -2625 -1540
rect 2625 -1574 2637 -1540
rect -2637 -1580 2637 -1574
<< properties >>
string FIXED_BBOX -2642 -1557 2642 1557
string gencell sky130_fd_pr__nfet_01v8_lvt
string library sky130
string parameters w 14.0 l 0.5 m 1 nf 32 diffcov 100 polycov 100 guard 1 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 100 viagr 0 viagl 0 viagt 0
<< end >>
