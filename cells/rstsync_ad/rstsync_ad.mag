magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect -48 350 3600 834
<< nmos >>
rect 92 148 118 232
rect 200 140 226 288
rect 416 140 442 288
rect 502 140 528 288
rect 632 140 658 288
rect 922 148 948 232
rect 1030 148 1056 232
rect 1192 148 1218 232
rect 1278 148 1304 232
rect 1460 148 1486 232
rect 1562 148 1588 232
rect 1670 140 1696 288
rect 1886 140 1912 288
rect 1972 140 1998 288
rect 2102 140 2128 288
rect 2392 140 2418 288
rect 2500 148 2526 232
rect 2662 148 2688 232
rect 2748 148 2774 232
rect 2930 148 2956 232
rect 3134 140 3160 288
rect 3220 140 3246 288
rect 3419 140 3445 288
<< pmos >>
rect 92 524 118 608
rect 308 414 334 614
rect 416 414 442 614
rect 502 524 528 608
rect 632 460 658 608
rect 814 524 840 608
rect 1030 524 1056 608
rect 1192 524 1218 608
rect 1278 524 1304 608
rect 1460 480 1486 608
rect 1562 524 1588 608
rect 1778 414 1804 614
rect 1886 414 1912 614
rect 1972 524 1998 608
rect 2102 460 2128 608
rect 2284 460 2310 608
rect 2500 524 2526 608
rect 2662 524 2688 608
rect 2748 524 2774 608
rect 2930 480 2956 608
rect 3134 415 3160 639
rect 3220 415 3246 639
rect 3419 415 3445 639
<< ndiff >>
rect 154 232 200 288
rect 46 212 92 232
rect 24 198 92 212
rect 24 166 38 198
rect 70 166 92 198
rect 24 152 92 166
rect 46 148 92 152
rect 118 198 200 232
rect 118 166 140 198
rect 172 166 200 198
rect 118 148 200 166
rect 154 140 200 148
rect 226 212 272 288
rect 226 198 294 212
rect 226 166 248 198
rect 280 166 294 198
rect 226 152 294 166
rect 226 140 272 152
rect 370 212 416 288
rect 348 198 416 212
rect 348 166 362 198
rect 394 166 416 198
rect 348 152 416 166
rect 370 140 416 152
rect 442 140 502 288
rect 528 140 632 288
rect 658 212 704 288
rect 658 198 726 212
rect 658 166 680 198
rect 712 166 726 198
rect 658 152 726 166
rect 658 140 704 152
rect 456 30 488 140
rect 1624 232 1670 288
rect 876 212 922 232
rect 854 198 922 212
rect 854 166 868 198
rect 900 166 922 198
rect 854 152 922 166
rect 876 148 922 152
rect 948 198 1030 232
rect 948 166 976 198
rect 1008 166 1030 198
rect 948 148 1030 166
rect 1056 148 1192 232
rect 1218 148 1278 232
rect 1304 148 1460 232
rect 1486 198 1562 232
rect 1486 166 1508 198
rect 1540 166 1562 198
rect 1486 148 1562 166
rect 1588 198 1670 232
rect 1588 166 1610 198
rect 1642 166 1670 198
rect 1588 148 1670 166
rect 1365 30 1397 148
rect 1624 140 1670 148
rect 1696 212 1742 288
rect 1696 198 1764 212
rect 1696 166 1718 198
rect 1750 166 1764 198
rect 1696 152 1764 166
rect 1696 140 1742 152
rect 1840 212 1886 288
rect 1818 198 1886 212
rect 1818 166 1832 198
rect 1864 166 1886 198
rect 1818 152 1886 166
rect 1840 140 1886 152
rect 1912 140 1972 288
rect 1998 140 2102 288
rect 2128 212 2174 288
rect 2128 198 2196 212
rect 2128 166 2150 198
rect 2182 166 2196 198
rect 2128 152 2196 166
rect 2128 140 2174 152
rect 1926 30 1958 140
rect 2346 212 2392 288
rect 2324 198 2392 212
rect 2324 166 2338 198
rect 2370 166 2392 198
rect 2324 152 2392 166
rect 2346 140 2392 152
rect 2418 232 2464 288
rect 2418 198 2500 232
rect 2418 166 2446 198
rect 2478 166 2500 198
rect 2418 148 2500 166
rect 2526 148 2662 232
rect 2688 148 2748 232
rect 2774 148 2930 232
rect 2956 212 3002 232
rect 3088 212 3134 288
rect 2956 198 3024 212
rect 2956 166 2978 198
rect 3010 166 3024 198
rect 2956 152 3024 166
rect 3066 198 3134 212
rect 3066 166 3080 198
rect 3112 166 3134 198
rect 3066 152 3134 166
rect 2956 148 3002 152
rect 2418 140 2464 148
rect 2835 30 2867 148
rect 3088 140 3134 152
rect 3160 140 3220 288
rect 3246 212 3292 288
rect 3246 198 3331 212
rect 3246 166 3285 198
rect 3317 166 3331 198
rect 3246 152 3331 166
rect 3246 140 3292 152
rect 3373 140 3419 288
rect 3445 212 3491 288
rect 3445 198 3513 212
rect 3445 166 3467 198
rect 3499 166 3513 198
rect 3445 152 3513 166
rect 3445 140 3491 152
rect 3174 30 3206 140
rect 3373 30 3405 140
<< pdiff >>
rect 24 608 56 720
rect 24 590 92 608
rect 24 558 38 590
rect 70 558 92 590
rect 24 544 92 558
rect 46 524 92 544
rect 118 604 164 608
rect 118 590 186 604
rect 118 558 140 590
rect 172 558 186 590
rect 118 544 186 558
rect 118 524 164 544
rect 456 614 488 720
rect 262 604 308 614
rect 240 590 308 604
rect 240 558 254 590
rect 286 558 308 590
rect 240 544 308 558
rect 262 414 308 544
rect 334 414 416 614
rect 442 608 488 614
rect 672 608 704 720
rect 442 524 502 608
rect 528 590 632 608
rect 528 558 564 590
rect 596 558 632 590
rect 528 524 632 558
rect 442 414 488 524
rect 586 460 632 524
rect 658 460 704 608
rect 768 604 814 608
rect 746 590 814 604
rect 746 558 760 590
rect 792 558 814 590
rect 746 544 814 558
rect 768 524 814 544
rect 840 604 886 608
rect 840 590 908 604
rect 840 558 862 590
rect 894 558 908 590
rect 840 544 908 558
rect 840 524 886 544
rect 1232 608 1264 720
rect 1414 608 1446 720
rect 984 604 1030 608
rect 962 590 1030 604
rect 962 558 976 590
rect 1008 558 1030 590
rect 962 544 1030 558
rect 984 524 1030 544
rect 1056 590 1192 608
rect 1056 558 1078 590
rect 1110 558 1192 590
rect 1056 524 1192 558
rect 1218 524 1278 608
rect 1304 604 1350 608
rect 1304 590 1372 604
rect 1304 558 1326 590
rect 1358 558 1372 590
rect 1304 544 1372 558
rect 1304 524 1350 544
rect 1414 480 1460 608
rect 1486 590 1562 608
rect 1486 558 1508 590
rect 1540 558 1562 590
rect 1486 524 1562 558
rect 1588 604 1634 608
rect 1588 590 1656 604
rect 1588 558 1610 590
rect 1642 558 1656 590
rect 1588 544 1656 558
rect 1588 524 1634 544
rect 1486 480 1532 524
rect 1926 614 1958 720
rect 1732 604 1778 614
rect 1710 590 1778 604
rect 1710 558 1724 590
rect 1756 558 1778 590
rect 1710 544 1778 558
rect 1732 414 1778 544
rect 1804 414 1886 614
rect 1912 608 1958 614
rect 2142 608 2174 720
rect 1912 524 1972 608
rect 1998 590 2102 608
rect 1998 558 2034 590
rect 2066 558 2102 590
rect 1998 524 2102 558
rect 1912 414 1958 524
rect 2056 460 2102 524
rect 2128 460 2174 608
rect 2238 604 2284 608
rect 2216 590 2284 604
rect 2216 558 2230 590
rect 2262 558 2284 590
rect 2216 544 2284 558
rect 2238 460 2284 544
rect 2310 604 2356 608
rect 2310 590 2378 604
rect 2310 558 2332 590
rect 2364 558 2378 590
rect 2310 544 2378 558
rect 2310 460 2356 544
rect 2702 608 2734 720
rect 2884 608 2916 720
rect 3174 639 3206 720
rect 3373 639 3405 720
rect 2454 604 2500 608
rect 2432 590 2500 604
rect 2432 558 2446 590
rect 2478 558 2500 590
rect 2432 544 2500 558
rect 2454 524 2500 544
rect 2526 590 2662 608
rect 2526 558 2548 590
rect 2580 558 2662 590
rect 2526 524 2662 558
rect 2688 524 2748 608
rect 2774 604 2820 608
rect 2774 590 2842 604
rect 2774 558 2796 590
rect 2828 558 2842 590
rect 2774 544 2842 558
rect 2774 524 2820 544
rect 2884 480 2930 608
rect 2956 604 3002 608
rect 3088 604 3134 639
rect 2956 590 3024 604
rect 2956 558 2978 590
rect 3010 558 3024 590
rect 2956 544 3024 558
rect 3066 590 3134 604
rect 3066 558 3080 590
rect 3112 558 3134 590
rect 3066 544 3134 558
rect 2956 480 3002 544
rect 3088 415 3134 544
rect 3160 415 3220 639
rect 3246 604 3292 639
rect 3246 590 3331 604
rect 3246 558 3285 590
rect 3317 558 3331 590
rect 3246 544 3331 558
rect 3246 415 3292 544
rect 3373 415 3419 639
rect 3445 604 3491 639
rect 3445 590 3513 604
rect 3445 558 3467 590
rect 3499 558 3513 590
rect 3445 544 3513 558
rect 3445 415 3491 544
<< ndiffc >>
rect 38 166 70 198
rect 140 166 172 198
rect 248 166 280 198
rect 362 166 394 198
rect 680 166 712 198
rect 868 166 900 198
rect 976 166 1008 198
rect 1508 166 1540 198
rect 1610 166 1642 198
rect 1718 166 1750 198
rect 1832 166 1864 198
rect 2150 166 2182 198
rect 2338 166 2370 198
rect 2446 166 2478 198
rect 2978 166 3010 198
rect 3080 166 3112 198
rect 3285 166 3317 198
rect 3467 166 3499 198
<< pdiffc >>
rect 38 558 70 590
rect 140 558 172 590
rect 254 558 286 590
rect 564 558 596 590
rect 760 558 792 590
rect 862 558 894 590
rect 976 558 1008 590
rect 1078 558 1110 590
rect 1326 558 1358 590
rect 1508 558 1540 590
rect 1610 558 1642 590
rect 1724 558 1756 590
rect 2034 558 2066 590
rect 2230 558 2262 590
rect 2332 558 2364 590
rect 2446 558 2478 590
rect 2548 558 2580 590
rect 2796 558 2828 590
rect 2978 558 3010 590
rect 3080 558 3112 590
rect 3285 558 3317 590
rect 3467 558 3499 590
<< psubdiff >>
rect 0 16 3552 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3552 16
rect 0 -30 3552 -16
<< nsubdiff >>
rect 0 772 3552 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3552 772
rect 0 726 3552 740
rect 24 720 56 726
rect 456 720 488 726
rect 672 720 704 726
rect 1232 720 1264 726
rect 1414 720 1446 726
rect 1926 720 1958 726
rect 2142 720 2174 726
rect 2702 720 2734 726
rect 2884 720 2916 726
rect 3174 720 3206 726
rect 3373 720 3405 726
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
<< poly >>
rect 75 668 135 682
rect 75 636 89 668
rect 121 636 135 668
rect 75 622 135 636
rect 183 668 243 682
rect 183 636 197 668
rect 229 636 243 668
rect 183 622 243 636
rect 92 608 118 622
rect 92 488 118 524
rect 200 288 226 622
rect 308 614 334 650
rect 416 614 442 650
rect 502 608 528 644
rect 632 608 658 644
rect 905 668 965 682
rect 814 608 840 644
rect 905 636 919 668
rect 951 636 965 668
rect 905 622 965 636
rect 1013 668 1073 682
rect 1013 636 1027 668
rect 1059 636 1073 668
rect 1013 622 1073 636
rect 502 498 528 524
rect 502 484 563 498
rect 502 452 517 484
rect 549 452 563 484
rect 502 438 563 452
rect 92 232 118 268
rect 92 134 118 148
rect 75 120 135 134
rect 75 88 89 120
rect 121 88 135 120
rect 200 104 226 140
rect 308 134 334 414
rect 416 362 442 414
rect 399 348 459 362
rect 399 316 413 348
rect 445 316 459 348
rect 399 302 459 316
rect 416 288 442 302
rect 502 288 528 438
rect 632 362 658 460
rect 615 348 675 362
rect 615 316 629 348
rect 661 316 675 348
rect 615 302 675 316
rect 632 288 658 302
rect 291 120 351 134
rect 75 74 135 88
rect 291 88 305 120
rect 337 88 351 120
rect 416 104 442 140
rect 291 74 351 88
rect 502 104 528 140
rect 632 104 658 140
rect 814 134 840 524
rect 922 232 948 622
rect 1030 608 1056 622
rect 1192 608 1218 644
rect 1278 608 1304 644
rect 1545 668 1605 682
rect 1460 608 1486 644
rect 1545 636 1559 668
rect 1591 636 1605 668
rect 1545 622 1605 636
rect 1653 668 1713 682
rect 1653 636 1667 668
rect 1699 636 1713 668
rect 1653 622 1713 636
rect 1562 608 1588 622
rect 1030 488 1056 524
rect 1192 430 1218 524
rect 1278 498 1304 524
rect 1275 484 1335 498
rect 1275 452 1289 484
rect 1321 452 1335 484
rect 1562 488 1588 524
rect 1275 438 1335 452
rect 1175 416 1235 430
rect 1175 384 1189 416
rect 1221 384 1235 416
rect 1175 370 1235 384
rect 1030 232 1056 268
rect 1192 232 1218 370
rect 1278 232 1304 438
rect 1460 362 1486 480
rect 1405 348 1486 362
rect 1405 316 1419 348
rect 1451 316 1486 348
rect 1405 302 1486 316
rect 1460 232 1486 302
rect 1670 288 1696 622
rect 1778 614 1804 650
rect 1886 614 1912 650
rect 1972 608 1998 644
rect 2102 608 2128 644
rect 2375 668 2435 682
rect 2284 608 2310 644
rect 2375 636 2389 668
rect 2421 636 2435 668
rect 2375 622 2435 636
rect 2483 668 2543 682
rect 2483 636 2497 668
rect 2529 636 2543 668
rect 2483 622 2543 636
rect 1972 498 1998 524
rect 1972 484 2033 498
rect 1972 452 1987 484
rect 2019 452 2033 484
rect 1972 438 2033 452
rect 1562 232 1588 268
rect 797 120 857 134
rect 797 88 811 120
rect 843 88 857 120
rect 922 112 948 148
rect 1030 134 1056 148
rect 1013 120 1073 134
rect 797 74 857 88
rect 1013 88 1027 120
rect 1059 88 1073 120
rect 1192 112 1218 148
rect 1278 112 1304 148
rect 1013 74 1073 88
rect 1460 112 1486 148
rect 1562 134 1588 148
rect 1545 120 1605 134
rect 1545 88 1559 120
rect 1591 88 1605 120
rect 1670 104 1696 140
rect 1778 134 1804 414
rect 1886 362 1912 414
rect 1869 348 1929 362
rect 1869 316 1883 348
rect 1915 316 1929 348
rect 1869 302 1929 316
rect 1886 288 1912 302
rect 1972 288 1998 438
rect 2102 362 2128 460
rect 2085 348 2145 362
rect 2085 316 2099 348
rect 2131 316 2145 348
rect 2085 302 2145 316
rect 2102 288 2128 302
rect 1761 120 1821 134
rect 1545 74 1605 88
rect 1761 88 1775 120
rect 1807 88 1821 120
rect 1886 104 1912 140
rect 1761 74 1821 88
rect 1972 104 1998 140
rect 2102 104 2128 140
rect 2284 134 2310 460
rect 2392 288 2418 622
rect 2500 608 2526 622
rect 2662 608 2688 644
rect 2748 608 2774 644
rect 2930 608 2956 644
rect 3134 639 3160 675
rect 3220 639 3246 675
rect 3419 639 3445 675
rect 2500 488 2526 524
rect 2662 430 2688 524
rect 2748 498 2774 524
rect 2745 484 2805 498
rect 2745 452 2759 484
rect 2791 452 2805 484
rect 2745 438 2805 452
rect 2645 416 2705 430
rect 2645 384 2659 416
rect 2691 384 2705 416
rect 2645 370 2705 384
rect 2500 232 2526 268
rect 2662 232 2688 370
rect 2748 232 2774 438
rect 2930 362 2956 480
rect 2875 348 2956 362
rect 2875 316 2889 348
rect 2921 345 2956 348
rect 3134 345 3160 415
rect 3220 370 3246 415
rect 2921 319 3160 345
rect 2921 316 2956 319
rect 2875 302 2956 316
rect 2930 232 2956 302
rect 3134 288 3160 319
rect 3203 356 3263 370
rect 3419 362 3445 415
rect 3203 324 3217 356
rect 3249 324 3263 356
rect 3203 310 3263 324
rect 3371 348 3445 362
rect 3371 316 3385 348
rect 3417 316 3445 348
rect 3220 288 3246 310
rect 3371 302 3445 316
rect 3419 288 3445 302
rect 2267 120 2327 134
rect 2267 88 2281 120
rect 2313 88 2327 120
rect 2392 104 2418 140
rect 2500 134 2526 148
rect 2483 120 2543 134
rect 2267 74 2327 88
rect 2483 88 2497 120
rect 2529 88 2543 120
rect 2662 112 2688 148
rect 2748 112 2774 148
rect 2483 74 2543 88
rect 2930 112 2956 148
rect 3134 104 3160 140
rect 3220 104 3246 140
rect 3419 104 3445 140
<< polycont >>
rect 89 636 121 668
rect 197 636 229 668
rect 919 636 951 668
rect 1027 636 1059 668
rect 517 452 549 484
rect 89 88 121 120
rect 413 316 445 348
rect 629 316 661 348
rect 305 88 337 120
rect 1559 636 1591 668
rect 1667 636 1699 668
rect 1289 452 1321 484
rect 1189 384 1221 416
rect 1419 316 1451 348
rect 2389 636 2421 668
rect 2497 636 2529 668
rect 1987 452 2019 484
rect 811 88 843 120
rect 1027 88 1059 120
rect 1559 88 1591 120
rect 1883 316 1915 348
rect 2099 316 2131 348
rect 1775 88 1807 120
rect 2759 452 2791 484
rect 2659 384 2691 416
rect 2889 316 2921 348
rect 3217 324 3249 356
rect 3385 316 3417 348
rect 2281 88 2313 120
rect 2497 88 2529 120
<< metal1 >>
rect 0 772 3552 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3552 772
rect 0 712 3552 740
rect 79 636 89 668
rect 121 636 197 668
rect 229 636 919 668
rect 951 636 1027 668
rect 1059 636 1559 668
rect 1591 636 1667 668
rect 1699 636 2389 668
rect 2421 636 2497 668
rect 2529 636 3499 668
rect 38 590 70 600
rect 140 590 172 600
rect 413 590 445 600
rect 760 590 792 600
rect 976 590 1008 600
rect 1508 590 1540 600
rect 1610 590 1642 600
rect 1883 590 1915 600
rect 2230 590 2262 600
rect 2446 590 2478 600
rect 2978 590 3010 600
rect 130 558 140 590
rect 172 558 254 590
rect 286 558 296 590
rect 403 558 564 590
rect 596 558 760 590
rect 792 558 802 590
rect 852 558 862 590
rect 894 558 976 590
rect 1008 558 1018 590
rect 1068 558 1078 590
rect 1110 558 1326 590
rect 1358 558 1368 590
rect 1600 558 1610 590
rect 1642 558 1724 590
rect 1756 558 1766 590
rect 1873 558 2034 590
rect 2066 558 2230 590
rect 2262 558 2272 590
rect 2322 558 2332 590
rect 2364 558 2446 590
rect 2478 558 2488 590
rect 2538 558 2548 590
rect 2580 558 2796 590
rect 2828 558 2838 590
rect 38 198 70 558
rect 38 156 70 166
rect 140 268 172 558
rect 413 348 445 558
rect 490 488 576 489
rect 490 448 513 488
rect 553 448 576 488
rect 490 447 576 448
rect 413 306 445 316
rect 629 348 661 358
rect 629 268 661 316
rect 140 236 661 268
rect 140 198 172 236
rect 760 198 792 558
rect 976 268 1008 558
rect 1062 488 1148 489
rect 1062 448 1085 488
rect 1125 484 1148 488
rect 1125 452 1289 484
rect 1321 452 1331 484
rect 1125 448 1148 452
rect 1062 447 1148 448
rect 1075 310 1135 447
rect 1508 416 1540 558
rect 1179 384 1189 416
rect 1221 384 1540 416
rect 1409 316 1419 348
rect 1451 316 1461 348
rect 1419 268 1451 316
rect 976 236 1451 268
rect 976 198 1008 236
rect 238 166 248 198
rect 280 166 362 198
rect 394 166 404 198
rect 670 166 680 198
rect 712 166 868 198
rect 900 166 910 198
rect 140 156 172 166
rect 760 156 792 166
rect 976 156 1008 166
rect 1508 198 1540 384
rect 1508 156 1540 166
rect 1610 268 1642 558
rect 1883 348 1915 558
rect 1960 488 2046 489
rect 1960 448 1983 488
rect 2023 448 2046 488
rect 1960 447 2046 448
rect 1883 306 1915 316
rect 2099 348 2131 358
rect 2099 268 2131 316
rect 1610 236 2131 268
rect 1610 198 1642 236
rect 2230 198 2262 558
rect 2446 268 2478 558
rect 2532 488 2618 489
rect 2532 448 2555 488
rect 2595 484 2618 488
rect 2595 452 2759 484
rect 2791 452 2801 484
rect 2595 448 2618 452
rect 2532 447 2618 448
rect 2978 416 3010 558
rect 3080 590 3112 600
rect 3080 510 3112 558
rect 3285 590 3317 600
rect 2649 384 2659 416
rect 2691 384 3010 416
rect 2879 316 2889 348
rect 2921 316 2931 348
rect 2889 268 2921 316
rect 2446 236 2921 268
rect 2446 198 2478 236
rect 1708 166 1718 198
rect 1750 166 1832 198
rect 1864 166 1874 198
rect 2140 166 2150 198
rect 2182 166 2338 198
rect 2370 166 2380 198
rect 1610 156 1642 166
rect 2230 156 2262 166
rect 2446 156 2478 166
rect 2978 198 3010 384
rect 3066 310 3126 510
rect 3183 356 3249 410
rect 3183 324 3217 356
rect 3183 310 3249 324
rect 3285 348 3317 558
rect 3467 590 3499 636
rect 3285 316 3385 348
rect 3417 316 3427 348
rect 2978 156 3010 166
rect 3080 198 3112 310
rect 3080 156 3112 166
rect 3285 198 3317 316
rect 3285 120 3317 166
rect 3467 198 3499 558
rect 3467 156 3499 166
rect 79 88 89 120
rect 121 88 305 120
rect 337 88 811 120
rect 843 88 1027 120
rect 1059 88 1559 120
rect 1591 88 1775 120
rect 1807 88 2281 120
rect 2313 88 2497 120
rect 2529 88 3317 120
rect 0 16 3552 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3552 16
rect 0 -44 3552 -16
<< via1 >>
rect 513 484 553 488
rect 513 452 517 484
rect 517 452 549 484
rect 549 452 553 484
rect 513 448 553 452
rect 1085 448 1125 488
rect 1983 484 2023 488
rect 1983 452 1987 484
rect 1987 452 2019 484
rect 2019 452 2023 484
rect 1983 448 2023 452
rect 2555 448 2595 488
<< metal2 >>
rect 504 448 513 488
rect 553 448 1085 488
rect 1125 448 1983 488
rect 2023 448 2555 488
rect 2595 448 2604 488
<< labels >>
rlabel metal1 156 332 156 332 0 A_M
rlabel metal1 776 332 776 332 0 A_MB
rlabel metal1 992 332 992 332 0 A_S
rlabel metal1 1524 332 1524 332 0 A_SN
rlabel metal1 1626 332 1626 332 0 B_M
rlabel metal1 2246 332 2246 332 0 B_MB
rlabel metal1 2462 332 2462 332 0 B_S
rlabel metal1 2994 332 2994 332 0 B_SN
rlabel metal1 3183 310 3249 410 0 CLK
port 1 nsew signal input
rlabel metal1 1075 310 1135 410 0 RESET_B
port 2 nsew signal input
rlabel metal1 3066 310 3126 510 0 RST_N
port 3 nsew signal output
rlabel metal1 0 712 3552 800 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 -44 3552 44 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3552 756
string MASKHINTS_PSD -14 -36 3566 36 -14 352 3566 720
<< end >>
