magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect -48 350 3696 834
<< nmos >>
rect 106 140 132 288
rect 288 140 314 288
rect 492 148 518 232
rect 600 140 626 288
rect 816 140 842 288
rect 902 140 928 288
rect 1032 140 1058 288
rect 1322 148 1348 232
rect 1430 148 1456 232
rect 1592 148 1618 232
rect 1678 148 1704 232
rect 1860 148 1886 232
rect 1962 148 1988 232
rect 2070 140 2096 288
rect 2286 140 2312 288
rect 2372 140 2398 288
rect 2502 140 2528 288
rect 2792 140 2818 288
rect 2900 148 2926 232
rect 3062 148 3088 232
rect 3148 148 3174 232
rect 3330 148 3356 232
rect 3512 140 3538 288
<< pmos >>
rect 106 415 132 639
rect 288 415 314 639
rect 492 524 518 608
rect 708 414 734 614
rect 816 414 842 614
rect 902 524 928 608
rect 1032 460 1058 608
rect 1214 524 1240 608
rect 1430 524 1456 608
rect 1592 524 1618 608
rect 1678 524 1704 608
rect 1860 480 1886 608
rect 1962 524 1988 608
rect 2178 414 2204 614
rect 2286 414 2312 614
rect 2372 524 2398 608
rect 2502 460 2528 608
rect 2684 460 2710 608
rect 2900 524 2926 608
rect 3062 524 3088 608
rect 3148 524 3174 608
rect 3330 480 3356 608
rect 3512 415 3538 639
<< ndiff >>
rect 60 140 106 288
rect 132 212 178 288
rect 132 198 200 212
rect 132 166 154 198
rect 186 166 200 198
rect 132 152 200 166
rect 132 140 178 152
rect 242 140 288 288
rect 314 212 360 288
rect 554 232 600 288
rect 446 212 492 232
rect 314 198 382 212
rect 314 166 336 198
rect 368 166 382 198
rect 314 152 382 166
rect 424 198 492 212
rect 424 166 438 198
rect 470 166 492 198
rect 424 152 492 166
rect 314 140 360 152
rect 446 148 492 152
rect 518 198 600 232
rect 518 166 540 198
rect 572 166 600 198
rect 518 148 600 166
rect 60 30 92 140
rect 242 30 274 140
rect 554 140 600 148
rect 626 212 672 288
rect 626 198 694 212
rect 626 166 648 198
rect 680 166 694 198
rect 626 152 694 166
rect 626 140 672 152
rect 770 212 816 288
rect 748 198 816 212
rect 748 166 762 198
rect 794 166 816 198
rect 748 152 816 166
rect 770 140 816 152
rect 842 140 902 288
rect 928 140 1032 288
rect 1058 212 1104 288
rect 1058 198 1126 212
rect 1058 166 1080 198
rect 1112 166 1126 198
rect 1058 152 1126 166
rect 1058 140 1104 152
rect 856 30 888 140
rect 2024 232 2070 288
rect 1276 212 1322 232
rect 1254 198 1322 212
rect 1254 166 1268 198
rect 1300 166 1322 198
rect 1254 152 1322 166
rect 1276 148 1322 152
rect 1348 198 1430 232
rect 1348 166 1376 198
rect 1408 166 1430 198
rect 1348 148 1430 166
rect 1456 148 1592 232
rect 1618 148 1678 232
rect 1704 148 1860 232
rect 1886 198 1962 232
rect 1886 166 1908 198
rect 1940 166 1962 198
rect 1886 148 1962 166
rect 1988 198 2070 232
rect 1988 166 2010 198
rect 2042 166 2070 198
rect 1988 148 2070 166
rect 1765 30 1797 148
rect 2024 140 2070 148
rect 2096 212 2142 288
rect 2096 198 2164 212
rect 2096 166 2118 198
rect 2150 166 2164 198
rect 2096 152 2164 166
rect 2096 140 2142 152
rect 2240 212 2286 288
rect 2218 198 2286 212
rect 2218 166 2232 198
rect 2264 166 2286 198
rect 2218 152 2286 166
rect 2240 140 2286 152
rect 2312 140 2372 288
rect 2398 140 2502 288
rect 2528 212 2574 288
rect 2528 198 2596 212
rect 2528 166 2550 198
rect 2582 166 2596 198
rect 2528 152 2596 166
rect 2528 140 2574 152
rect 2326 30 2358 140
rect 2746 212 2792 288
rect 2724 198 2792 212
rect 2724 166 2738 198
rect 2770 166 2792 198
rect 2724 152 2792 166
rect 2746 140 2792 152
rect 2818 232 2864 288
rect 2818 198 2900 232
rect 2818 166 2846 198
rect 2878 166 2900 198
rect 2818 148 2900 166
rect 2926 148 3062 232
rect 3088 148 3148 232
rect 3174 148 3330 232
rect 3356 212 3402 232
rect 3356 198 3424 212
rect 3356 166 3378 198
rect 3410 166 3424 198
rect 3356 152 3424 166
rect 3356 148 3402 152
rect 2818 140 2864 148
rect 3235 30 3267 148
rect 3466 140 3512 288
rect 3538 212 3584 288
rect 3538 198 3606 212
rect 3538 166 3560 198
rect 3592 166 3606 198
rect 3538 152 3606 166
rect 3538 140 3584 152
rect 3466 30 3498 140
<< pdiff >>
rect 60 639 92 720
rect 242 639 274 720
rect 60 415 106 639
rect 132 604 178 639
rect 132 590 200 604
rect 132 558 154 590
rect 186 558 200 590
rect 132 544 200 558
rect 132 415 178 544
rect 242 415 288 639
rect 314 604 360 639
rect 446 604 492 608
rect 314 590 382 604
rect 314 558 336 590
rect 368 558 382 590
rect 314 544 382 558
rect 424 590 492 604
rect 424 558 438 590
rect 470 558 492 590
rect 424 544 492 558
rect 314 415 360 544
rect 446 524 492 544
rect 518 604 564 608
rect 518 590 586 604
rect 518 558 540 590
rect 572 558 586 590
rect 518 544 586 558
rect 518 524 564 544
rect 856 614 888 720
rect 662 604 708 614
rect 640 590 708 604
rect 640 558 654 590
rect 686 558 708 590
rect 640 544 708 558
rect 662 414 708 544
rect 734 414 816 614
rect 842 608 888 614
rect 1072 608 1104 720
rect 842 524 902 608
rect 928 590 1032 608
rect 928 558 964 590
rect 996 558 1032 590
rect 928 524 1032 558
rect 842 414 888 524
rect 986 460 1032 524
rect 1058 460 1104 608
rect 1168 604 1214 608
rect 1146 590 1214 604
rect 1146 558 1160 590
rect 1192 558 1214 590
rect 1146 544 1214 558
rect 1168 524 1214 544
rect 1240 604 1286 608
rect 1240 590 1308 604
rect 1240 558 1262 590
rect 1294 558 1308 590
rect 1240 544 1308 558
rect 1240 524 1286 544
rect 1632 608 1664 720
rect 1814 608 1846 720
rect 1384 604 1430 608
rect 1362 590 1430 604
rect 1362 558 1376 590
rect 1408 558 1430 590
rect 1362 544 1430 558
rect 1384 524 1430 544
rect 1456 590 1592 608
rect 1456 558 1478 590
rect 1510 558 1592 590
rect 1456 524 1592 558
rect 1618 524 1678 608
rect 1704 604 1750 608
rect 1704 590 1772 604
rect 1704 558 1726 590
rect 1758 558 1772 590
rect 1704 544 1772 558
rect 1704 524 1750 544
rect 1814 480 1860 608
rect 1886 590 1962 608
rect 1886 558 1908 590
rect 1940 558 1962 590
rect 1886 524 1962 558
rect 1988 604 2034 608
rect 1988 590 2056 604
rect 1988 558 2010 590
rect 2042 558 2056 590
rect 1988 544 2056 558
rect 1988 524 2034 544
rect 1886 480 1932 524
rect 2326 614 2358 720
rect 2132 604 2178 614
rect 2110 590 2178 604
rect 2110 558 2124 590
rect 2156 558 2178 590
rect 2110 544 2178 558
rect 2132 414 2178 544
rect 2204 414 2286 614
rect 2312 608 2358 614
rect 2542 608 2574 720
rect 2312 524 2372 608
rect 2398 590 2502 608
rect 2398 558 2434 590
rect 2466 558 2502 590
rect 2398 524 2502 558
rect 2312 414 2358 524
rect 2456 460 2502 524
rect 2528 460 2574 608
rect 2638 604 2684 608
rect 2616 590 2684 604
rect 2616 558 2630 590
rect 2662 558 2684 590
rect 2616 544 2684 558
rect 2638 460 2684 544
rect 2710 604 2756 608
rect 2710 590 2778 604
rect 2710 558 2732 590
rect 2764 558 2778 590
rect 2710 544 2778 558
rect 2710 460 2756 544
rect 3102 608 3134 720
rect 3284 608 3316 720
rect 3466 639 3498 720
rect 2854 604 2900 608
rect 2832 590 2900 604
rect 2832 558 2846 590
rect 2878 558 2900 590
rect 2832 544 2900 558
rect 2854 524 2900 544
rect 2926 590 3062 608
rect 2926 558 2948 590
rect 2980 558 3062 590
rect 2926 524 3062 558
rect 3088 524 3148 608
rect 3174 604 3220 608
rect 3174 590 3242 604
rect 3174 558 3196 590
rect 3228 558 3242 590
rect 3174 544 3242 558
rect 3174 524 3220 544
rect 3284 480 3330 608
rect 3356 604 3402 608
rect 3356 590 3424 604
rect 3356 558 3378 590
rect 3410 558 3424 590
rect 3356 544 3424 558
rect 3356 480 3402 544
rect 3466 415 3512 639
rect 3538 604 3584 639
rect 3538 590 3606 604
rect 3538 558 3560 590
rect 3592 558 3606 590
rect 3538 544 3606 558
rect 3538 415 3584 544
<< ndiffc >>
rect 154 166 186 198
rect 336 166 368 198
rect 438 166 470 198
rect 540 166 572 198
rect 648 166 680 198
rect 762 166 794 198
rect 1080 166 1112 198
rect 1268 166 1300 198
rect 1376 166 1408 198
rect 1908 166 1940 198
rect 2010 166 2042 198
rect 2118 166 2150 198
rect 2232 166 2264 198
rect 2550 166 2582 198
rect 2738 166 2770 198
rect 2846 166 2878 198
rect 3378 166 3410 198
rect 3560 166 3592 198
<< pdiffc >>
rect 154 558 186 590
rect 336 558 368 590
rect 438 558 470 590
rect 540 558 572 590
rect 654 558 686 590
rect 964 558 996 590
rect 1160 558 1192 590
rect 1262 558 1294 590
rect 1376 558 1408 590
rect 1478 558 1510 590
rect 1726 558 1758 590
rect 1908 558 1940 590
rect 2010 558 2042 590
rect 2124 558 2156 590
rect 2434 558 2466 590
rect 2630 558 2662 590
rect 2732 558 2764 590
rect 2846 558 2878 590
rect 2948 558 2980 590
rect 3196 558 3228 590
rect 3378 558 3410 590
rect 3560 558 3592 590
<< psubdiff >>
rect 0 16 3648 30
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
rect 3520 -16 3584 16
rect 3616 -16 3648 16
rect 0 -30 3648 -16
<< nsubdiff >>
rect 0 772 3648 786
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
rect 3520 740 3584 772
rect 3616 740 3648 772
rect 0 726 3648 740
rect 60 720 92 726
rect 242 720 274 726
rect 856 720 888 726
rect 1072 720 1104 726
rect 1632 720 1664 726
rect 1814 720 1846 726
rect 2326 720 2358 726
rect 2542 720 2574 726
rect 3102 720 3134 726
rect 3284 720 3316 726
rect 3466 720 3498 726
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
rect 3584 -16 3616 16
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
rect 3584 740 3616 772
<< poly >>
rect 106 639 132 675
rect 288 639 314 675
rect 475 668 535 682
rect 475 636 489 668
rect 521 636 535 668
rect 475 622 535 636
rect 583 668 643 682
rect 583 636 597 668
rect 629 636 643 668
rect 583 622 643 636
rect 492 608 518 622
rect 492 488 518 524
rect 106 370 132 415
rect 54 356 132 370
rect 288 362 314 415
rect 54 324 68 356
rect 100 324 132 356
rect 54 310 132 324
rect 106 288 132 310
rect 240 348 314 362
rect 240 316 254 348
rect 286 316 314 348
rect 240 302 314 316
rect 288 288 314 302
rect 600 288 626 622
rect 708 614 734 650
rect 816 614 842 650
rect 902 608 928 644
rect 1032 608 1058 644
rect 1305 668 1365 682
rect 1214 608 1240 644
rect 1305 636 1319 668
rect 1351 636 1365 668
rect 1305 622 1365 636
rect 1413 668 1473 682
rect 1413 636 1427 668
rect 1459 636 1473 668
rect 1413 622 1473 636
rect 902 498 928 524
rect 902 484 963 498
rect 902 452 917 484
rect 949 452 963 484
rect 902 438 963 452
rect 492 232 518 268
rect 106 104 132 140
rect 288 104 314 140
rect 492 134 518 148
rect 475 120 535 134
rect 475 88 489 120
rect 521 88 535 120
rect 600 104 626 140
rect 708 134 734 414
rect 816 362 842 414
rect 799 348 859 362
rect 799 316 813 348
rect 845 316 859 348
rect 799 302 859 316
rect 816 288 842 302
rect 902 288 928 438
rect 1032 362 1058 460
rect 1015 348 1075 362
rect 1015 316 1029 348
rect 1061 316 1075 348
rect 1015 302 1075 316
rect 1032 288 1058 302
rect 691 120 751 134
rect 475 74 535 88
rect 691 88 705 120
rect 737 88 751 120
rect 816 104 842 140
rect 691 74 751 88
rect 902 104 928 140
rect 1032 104 1058 140
rect 1214 134 1240 524
rect 1322 232 1348 622
rect 1430 608 1456 622
rect 1592 608 1618 644
rect 1678 608 1704 644
rect 1945 668 2005 682
rect 1860 608 1886 644
rect 1945 636 1959 668
rect 1991 636 2005 668
rect 1945 622 2005 636
rect 2053 668 2113 682
rect 2053 636 2067 668
rect 2099 636 2113 668
rect 2053 622 2113 636
rect 1962 608 1988 622
rect 1430 488 1456 524
rect 1592 430 1618 524
rect 1678 498 1704 524
rect 1675 484 1735 498
rect 1675 452 1689 484
rect 1721 452 1735 484
rect 1962 488 1988 524
rect 1675 438 1735 452
rect 1575 416 1635 430
rect 1575 384 1589 416
rect 1621 384 1635 416
rect 1575 370 1635 384
rect 1430 232 1456 268
rect 1592 232 1618 370
rect 1678 232 1704 438
rect 1860 362 1886 480
rect 1805 348 1886 362
rect 1805 316 1819 348
rect 1851 316 1886 348
rect 1805 302 1886 316
rect 1860 232 1886 302
rect 2070 288 2096 622
rect 2178 614 2204 650
rect 2286 614 2312 650
rect 2372 608 2398 644
rect 2502 608 2528 644
rect 2775 668 2835 682
rect 2684 608 2710 644
rect 2775 636 2789 668
rect 2821 636 2835 668
rect 2775 622 2835 636
rect 2883 668 2943 682
rect 2883 636 2897 668
rect 2929 636 2943 668
rect 2883 622 2943 636
rect 2372 498 2398 524
rect 2372 484 2433 498
rect 2372 452 2387 484
rect 2419 452 2433 484
rect 2372 438 2433 452
rect 1962 232 1988 268
rect 1197 120 1257 134
rect 1197 88 1211 120
rect 1243 88 1257 120
rect 1322 112 1348 148
rect 1430 134 1456 148
rect 1413 120 1473 134
rect 1197 74 1257 88
rect 1413 88 1427 120
rect 1459 88 1473 120
rect 1592 112 1618 148
rect 1678 112 1704 148
rect 1413 74 1473 88
rect 1860 112 1886 148
rect 1962 134 1988 148
rect 1945 120 2005 134
rect 1945 88 1959 120
rect 1991 88 2005 120
rect 2070 104 2096 140
rect 2178 134 2204 414
rect 2286 362 2312 414
rect 2269 348 2329 362
rect 2269 316 2283 348
rect 2315 316 2329 348
rect 2269 302 2329 316
rect 2286 288 2312 302
rect 2372 288 2398 438
rect 2502 362 2528 460
rect 2485 348 2545 362
rect 2485 316 2499 348
rect 2531 316 2545 348
rect 2485 302 2545 316
rect 2502 288 2528 302
rect 2161 120 2221 134
rect 1945 74 2005 88
rect 2161 88 2175 120
rect 2207 88 2221 120
rect 2286 104 2312 140
rect 2161 74 2221 88
rect 2372 104 2398 140
rect 2502 104 2528 140
rect 2684 134 2710 460
rect 2792 288 2818 622
rect 2900 608 2926 622
rect 3062 608 3088 644
rect 3148 608 3174 644
rect 3330 608 3356 644
rect 3512 639 3538 675
rect 2900 488 2926 524
rect 3062 430 3088 524
rect 3148 498 3174 524
rect 3145 484 3205 498
rect 3145 452 3159 484
rect 3191 452 3205 484
rect 3145 438 3205 452
rect 3045 416 3105 430
rect 3045 384 3059 416
rect 3091 384 3105 416
rect 3045 370 3105 384
rect 2900 232 2926 268
rect 3062 232 3088 370
rect 3148 232 3174 438
rect 3330 362 3356 480
rect 3275 348 3356 362
rect 3275 316 3289 348
rect 3321 345 3356 348
rect 3512 345 3538 415
rect 3321 319 3538 345
rect 3321 316 3356 319
rect 3275 302 3356 316
rect 3330 232 3356 302
rect 3512 288 3538 319
rect 2667 120 2727 134
rect 2667 88 2681 120
rect 2713 88 2727 120
rect 2792 104 2818 140
rect 2900 134 2926 148
rect 2883 120 2943 134
rect 2667 74 2727 88
rect 2883 88 2897 120
rect 2929 88 2943 120
rect 3062 112 3088 148
rect 3148 112 3174 148
rect 2883 74 2943 88
rect 3330 112 3356 148
rect 3512 104 3538 140
<< polycont >>
rect 489 636 521 668
rect 597 636 629 668
rect 68 324 100 356
rect 254 316 286 348
rect 1319 636 1351 668
rect 1427 636 1459 668
rect 917 452 949 484
rect 489 88 521 120
rect 813 316 845 348
rect 1029 316 1061 348
rect 705 88 737 120
rect 1959 636 1991 668
rect 2067 636 2099 668
rect 1689 452 1721 484
rect 1589 384 1621 416
rect 1819 316 1851 348
rect 2789 636 2821 668
rect 2897 636 2929 668
rect 2387 452 2419 484
rect 1211 88 1243 120
rect 1427 88 1459 120
rect 1959 88 1991 120
rect 2283 316 2315 348
rect 2499 316 2531 348
rect 2175 88 2207 120
rect 3159 452 3191 484
rect 3059 384 3091 416
rect 3289 316 3321 348
rect 2681 88 2713 120
rect 2897 88 2929 120
<< metal1 >>
rect 0 772 3648 800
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
rect 3520 740 3584 772
rect 3616 740 3648 772
rect 0 712 3648 740
rect 336 636 489 668
rect 521 636 597 668
rect 629 636 1319 668
rect 1351 636 1427 668
rect 1459 636 1959 668
rect 1991 636 2067 668
rect 2099 636 2789 668
rect 2821 636 2897 668
rect 2929 636 2939 668
rect 154 590 186 600
rect 50 356 110 410
rect 50 324 68 356
rect 100 324 110 356
rect 50 310 110 324
rect 154 348 186 558
rect 336 590 368 636
rect 154 316 254 348
rect 286 316 296 348
rect 154 198 186 316
rect 154 120 186 166
rect 336 198 368 558
rect 438 590 470 600
rect 540 590 572 600
rect 813 590 845 600
rect 1160 590 1192 600
rect 1376 590 1408 600
rect 1908 590 1940 600
rect 2010 590 2042 600
rect 2283 590 2315 600
rect 2630 590 2662 600
rect 2846 590 2878 600
rect 3378 590 3410 600
rect 530 558 540 590
rect 572 558 654 590
rect 686 558 696 590
rect 803 558 964 590
rect 996 558 1160 590
rect 1192 558 1202 590
rect 1252 558 1262 590
rect 1294 558 1376 590
rect 1408 558 1418 590
rect 1468 558 1478 590
rect 1510 558 1726 590
rect 1758 558 1768 590
rect 2000 558 2010 590
rect 2042 558 2124 590
rect 2156 558 2166 590
rect 2273 558 2434 590
rect 2466 558 2630 590
rect 2662 558 2672 590
rect 2722 558 2732 590
rect 2764 558 2846 590
rect 2878 558 2888 590
rect 2938 558 2948 590
rect 2980 558 3196 590
rect 3228 558 3238 590
rect 438 460 470 558
rect 404 340 470 460
rect 336 156 368 166
rect 438 198 470 340
rect 438 156 470 166
rect 540 268 572 558
rect 813 348 845 558
rect 890 488 976 489
rect 890 448 913 488
rect 953 448 976 488
rect 890 447 976 448
rect 813 306 845 316
rect 1029 348 1061 358
rect 1029 268 1061 316
rect 540 236 1061 268
rect 540 198 572 236
rect 1160 198 1192 558
rect 1376 268 1408 558
rect 1462 488 1548 489
rect 1462 448 1485 488
rect 1525 484 1548 488
rect 1525 452 1689 484
rect 1721 452 1731 484
rect 1525 448 1548 452
rect 1462 447 1548 448
rect 1475 310 1535 447
rect 1908 416 1940 558
rect 1579 384 1589 416
rect 1621 384 1940 416
rect 1809 316 1819 348
rect 1851 316 1861 348
rect 1819 268 1851 316
rect 1376 236 1851 268
rect 1376 198 1408 236
rect 638 166 648 198
rect 680 166 762 198
rect 794 166 804 198
rect 1070 166 1080 198
rect 1112 166 1268 198
rect 1300 166 1310 198
rect 540 156 572 166
rect 1160 156 1192 166
rect 1376 156 1408 166
rect 1908 198 1940 384
rect 1908 156 1940 166
rect 2010 268 2042 558
rect 2283 348 2315 558
rect 2360 488 2446 489
rect 2360 448 2383 488
rect 2423 448 2446 488
rect 2360 447 2446 448
rect 2283 306 2315 316
rect 2499 348 2531 358
rect 2499 268 2531 316
rect 2010 236 2531 268
rect 2010 198 2042 236
rect 2630 198 2662 558
rect 2846 268 2878 558
rect 2932 488 3018 489
rect 2932 448 2955 488
rect 2995 484 3018 488
rect 2995 452 3159 484
rect 3191 452 3201 484
rect 2995 448 3018 452
rect 2932 447 3018 448
rect 3378 416 3410 558
rect 3560 590 3592 600
rect 3560 510 3592 558
rect 3049 384 3059 416
rect 3091 384 3410 416
rect 3279 316 3289 348
rect 3321 316 3331 348
rect 3289 268 3321 316
rect 2846 236 3321 268
rect 2846 198 2878 236
rect 2108 166 2118 198
rect 2150 166 2232 198
rect 2264 166 2274 198
rect 2540 166 2550 198
rect 2582 166 2738 198
rect 2770 166 2780 198
rect 2010 156 2042 166
rect 2630 156 2662 166
rect 2846 156 2878 166
rect 3378 198 3410 384
rect 3546 310 3606 510
rect 3378 156 3410 166
rect 3560 198 3592 310
rect 3560 156 3592 166
rect 154 88 489 120
rect 521 88 705 120
rect 737 88 1211 120
rect 1243 88 1427 120
rect 1459 88 1959 120
rect 1991 88 2175 120
rect 2207 88 2681 120
rect 2713 88 2897 120
rect 2929 88 2939 120
rect 0 16 3648 44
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
rect 3520 -16 3584 16
rect 3616 -16 3648 16
rect 0 -44 3648 -16
<< via1 >>
rect 913 484 953 488
rect 913 452 917 484
rect 917 452 949 484
rect 949 452 953 484
rect 913 448 953 452
rect 1485 448 1525 488
rect 2383 484 2423 488
rect 2383 452 2387 484
rect 2387 452 2419 484
rect 2419 452 2423 484
rect 2383 448 2423 452
rect 2955 448 2995 488
<< metal2 >>
rect 904 448 913 488
rect 953 448 1485 488
rect 1525 448 2383 488
rect 2423 448 2955 488
rect 2995 448 3004 488
<< labels >>
rlabel metal1 556 332 556 332 0 A_M
rlabel metal1 1176 332 1176 332 0 A_MB
rlabel metal1 1392 332 1392 332 0 A_S
rlabel metal1 1924 332 1924 332 0 A_SN
rlabel metal1 2026 332 2026 332 0 B_M
rlabel metal1 2646 332 2646 332 0 B_MB
rlabel metal1 2862 332 2862 332 0 B_S
rlabel metal1 3394 332 3394 332 0 B_SN
rlabel metal1 50 310 110 410 0 CLK
port 1 nsew signal input
rlabel metal1 404 340 470 460 0 D
port 2 nsew signal input
rlabel metal1 1475 310 1535 410 0 RESET_B
port 3 nsew signal input
rlabel metal1 3546 310 3606 510 0 Q
port 4 nsew signal output
rlabel metal1 0 712 3648 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 3648 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3648 756
string MASKHINTS_PSD -14 -36 3662 36 -14 352 3662 720
<< end >>
