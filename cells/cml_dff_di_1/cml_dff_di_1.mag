magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -626 9124 7976 9440
rect -1922 -1564 12770 9124
rect -626 -1880 7976 -1564
<< psubdiff >>
rect 1364 5756 1444 7098
rect 2704 5756 2784 7098
rect 4044 5756 4124 7098
rect 5384 5756 5464 7098
rect 6724 5756 6804 7098
rect 8064 5756 8144 7098
rect 9404 5756 9484 7098
rect 104 5676 10144 5756
rect 1364 4414 1444 5676
rect 2704 4414 2784 5676
rect 4044 4414 4124 5676
rect 5384 4414 5464 5676
rect 6724 4414 6804 5676
rect 8434 4414 8514 5676
rect 1364 4334 1444 4354
rect 2704 4334 2784 4354
rect 4044 4334 4124 4354
rect 5384 4334 5464 4354
rect 6724 4334 6804 4354
rect 8434 4334 8514 4354
rect 1364 3206 1444 3226
rect 2704 3206 2784 3226
rect 4044 3206 4124 3226
rect 5384 3206 5464 3226
rect 6724 3206 6804 3226
rect 8434 3206 8514 3226
rect 1364 1884 1444 3146
rect 2704 1884 2784 3146
rect 4044 1884 4124 3146
rect 5384 1884 5464 3146
rect 6724 1884 6804 3146
rect 8434 1884 8514 3146
rect 104 1804 10144 1884
rect 1364 462 1444 1804
rect 2704 462 2784 1804
rect 4044 462 4124 1804
rect 5384 462 5464 1804
rect 6724 462 6804 1804
rect 8064 462 8144 1804
rect 9404 462 9484 1804
<< psubdiffcont >>
rect 124 4354 10124 4414
rect 124 3146 10124 3206
<< metal1 >>
rect 704 6964 764 6973
rect 704 6924 714 6964
rect 754 6924 764 6964
rect 704 6608 764 6924
rect 1374 6964 1434 7369
rect 1374 6924 1384 6964
rect 1424 6924 1434 6964
rect 1374 6915 1434 6924
rect 2044 6838 2104 6847
rect 2044 6798 2054 6838
rect 2094 6798 2104 6838
rect 2044 6608 2104 6798
rect 2714 6838 2774 7369
rect 2714 6798 2724 6838
rect 2764 6798 2774 6838
rect 2714 6789 2774 6798
rect 3384 7090 3444 7099
rect 3384 7050 3394 7090
rect 3434 7050 3444 7090
rect 3384 6608 3444 7050
rect 4054 7090 4114 7369
rect 4054 7050 4064 7090
rect 4104 7050 4114 7090
rect 4054 7041 4114 7050
rect 4724 6712 4784 6721
rect 4724 6672 4734 6712
rect 4774 6672 4784 6712
rect 4724 6608 4784 6672
rect 5394 6712 5454 7369
rect 5394 6672 5404 6712
rect 5444 6672 5454 6712
rect 5394 6663 5454 6672
rect 6064 7090 6124 7099
rect 6064 7050 6074 7090
rect 6114 7050 6124 7090
rect 6064 6608 6124 7050
rect 8744 6964 8804 6973
rect 8744 6924 8754 6964
rect 8794 6924 8804 6964
rect 7404 6712 7464 6721
rect 7404 6672 7414 6712
rect 7454 6672 7464 6712
rect 7404 6608 7464 6672
rect 8744 6608 8804 6924
rect 10084 6838 10144 6847
rect 10084 6798 10094 6838
rect 10134 6798 10144 6838
rect 10084 6608 10144 6798
rect 704 6082 764 6154
rect 704 6042 714 6082
rect 754 6042 764 6082
rect 704 6033 764 6042
rect 2044 5942 2104 6154
rect 6064 6082 6124 6154
rect 6064 6042 6074 6082
rect 6114 6042 6124 6082
rect 6064 6033 6124 6042
rect 2044 5902 2054 5942
rect 2094 5902 2104 5942
rect 2044 5893 2104 5902
rect 7404 5942 7464 6154
rect 7404 5902 7414 5942
rect 7454 5902 7464 5942
rect 7404 5893 7464 5902
rect 4814 5830 4874 5839
rect 4814 5790 4824 5830
rect 4864 5790 4874 5830
rect 4814 5186 4874 5790
rect 6154 5718 6214 5727
rect 6154 5678 6164 5718
rect 6204 5678 6214 5718
rect 6154 5186 6214 5678
rect 7634 5606 7694 5615
rect 7634 5566 7644 5606
rect 7684 5566 7694 5606
rect 7634 5186 7694 5566
rect 9334 5494 9394 5503
rect 9334 5454 9344 5494
rect 9384 5454 9394 5494
rect 9334 5186 9394 5454
rect 2044 4660 2104 4732
rect 2044 4620 2054 4660
rect 2094 4620 2104 4660
rect 2044 4611 2104 4620
rect 3384 4520 3444 4732
rect 4724 4660 4784 4732
rect 4724 4620 4734 4660
rect 4774 4620 4784 4660
rect 4724 4611 4784 4620
rect 3384 4480 3394 4520
rect 3434 4480 3444 4520
rect 3384 4471 3444 4480
rect 6064 4520 6124 4732
rect 6064 4480 6074 4520
rect 6114 4480 6124 4520
rect 6064 4471 6124 4480
rect 104 4354 124 4414
rect 10124 4354 10144 4414
rect 104 4327 10144 4354
rect 104 4287 1644 4327
rect 1684 4287 2444 4327
rect 2484 4287 4144 4327
rect 4184 4287 5844 4327
rect 5884 4287 6644 4327
rect 6684 4287 8344 4327
rect 8384 4287 9544 4327
rect 9584 4287 10144 4327
rect 104 4260 10144 4287
rect 5066 4084 5126 4260
rect 8126 4084 8186 4260
rect 9866 4084 9926 4260
rect 5326 3300 5386 3476
rect 8126 3300 8186 3476
rect 9866 3300 9926 3476
rect 104 3273 10144 3300
rect 104 3233 1644 3273
rect 1684 3233 2444 3273
rect 2484 3233 4144 3273
rect 4184 3233 5844 3273
rect 5884 3233 6644 3273
rect 6684 3233 8344 3273
rect 8384 3233 9544 3273
rect 9584 3233 10144 3273
rect 104 3206 10144 3233
rect 104 3146 124 3206
rect 10124 3146 10144 3206
rect 3384 3080 3444 3089
rect 3384 3040 3394 3080
rect 3434 3040 3444 3080
rect 2044 2940 2104 2949
rect 2044 2900 2054 2940
rect 2094 2900 2104 2940
rect 2044 2828 2104 2900
rect 3384 2828 3444 3040
rect 6064 3080 6124 3089
rect 6064 3040 6074 3080
rect 6114 3040 6124 3080
rect 4724 2940 4784 2949
rect 4724 2900 4734 2940
rect 4774 2900 4784 2940
rect 4724 2828 4784 2900
rect 6064 2828 6124 3040
rect 4814 1770 4874 2374
rect 6154 1882 6214 2374
rect 7634 1994 7694 2374
rect 9334 2106 9394 2374
rect 9334 2066 9344 2106
rect 9384 2066 9394 2106
rect 9334 2057 9394 2066
rect 7634 1954 7644 1994
rect 7684 1954 7694 1994
rect 7634 1945 7694 1954
rect 6154 1842 6164 1882
rect 6204 1842 6214 1882
rect 6154 1833 6214 1842
rect 4814 1730 4824 1770
rect 4864 1730 4874 1770
rect 4814 1721 4874 1730
rect 704 510 764 952
rect 2044 888 2104 952
rect 2044 848 2054 888
rect 2094 848 2104 888
rect 2044 839 2104 848
rect 2714 888 2774 897
rect 2714 848 2724 888
rect 2764 848 2774 888
rect 704 470 714 510
rect 754 470 764 510
rect 704 461 764 470
rect 1374 510 1434 519
rect 1374 470 1384 510
rect 1424 470 1434 510
rect 1374 191 1434 470
rect 2714 191 2774 848
rect 3384 636 3444 952
rect 3384 596 3394 636
rect 3434 596 3444 636
rect 3384 587 3444 596
rect 4054 762 4114 771
rect 4054 722 4064 762
rect 4104 722 4114 762
rect 4054 191 4114 722
rect 4724 762 4784 952
rect 4724 722 4734 762
rect 4774 722 4784 762
rect 4724 713 4784 722
rect 5394 636 5454 645
rect 5394 596 5404 636
rect 5444 596 5454 636
rect 5394 191 5454 596
rect 6064 636 6124 952
rect 7404 762 7464 952
rect 7404 722 7414 762
rect 7454 722 7464 762
rect 7404 713 7464 722
rect 6064 596 6074 636
rect 6114 596 6124 636
rect 6064 587 6124 596
rect 8744 510 8804 952
rect 10084 888 10144 952
rect 10084 848 10094 888
rect 10134 848 10144 888
rect 10084 839 10144 848
rect 8744 470 8754 510
rect 8794 470 8804 510
rect 8744 461 8804 470
<< via1 >>
rect 714 6924 754 6964
rect 1906 7320 1946 7360
rect 1384 6924 1424 6964
rect 2054 6798 2094 6838
rect 3246 7320 3286 7360
rect 2724 6798 2764 6838
rect 3394 7050 3434 7090
rect 4586 7320 4626 7360
rect 4064 7050 4104 7090
rect 4734 6672 4774 6712
rect 5926 7320 5966 7360
rect 5404 6672 5444 6712
rect 6074 7050 6114 7090
rect 8754 6924 8794 6964
rect 7414 6672 7454 6712
rect 10094 6798 10134 6838
rect 714 6042 754 6082
rect 3494 6134 3534 6174
rect 4834 6134 4874 6174
rect 6074 6042 6114 6082
rect 2054 5902 2094 5942
rect 8854 6134 8894 6174
rect 10194 6134 10234 6174
rect 7414 5902 7454 5942
rect 4824 5790 4864 5830
rect 844 5166 884 5206
rect 2104 5166 2144 5206
rect 3284 5166 3324 5206
rect 6164 5678 6204 5718
rect 7644 5566 7684 5606
rect 9344 5454 9384 5494
rect 644 4712 684 4752
rect 2054 4620 2094 4660
rect 4734 4620 4774 4660
rect 3394 4480 3434 4520
rect 7644 4712 7684 4752
rect 9344 4712 9384 4752
rect 6074 4480 6114 4520
rect 1644 4287 1684 4327
rect 2444 4287 2484 4327
rect 4144 4287 4184 4327
rect 5844 4287 5884 4327
rect 6644 4287 6684 4327
rect 8344 4287 8384 4327
rect 9544 4287 9584 4327
rect 564 4064 604 4104
rect 7304 4064 7344 4104
rect 9044 4064 9084 4104
rect 824 3456 864 3496
rect 7304 3456 7344 3496
rect 9044 3456 9084 3496
rect 1644 3233 1684 3273
rect 2444 3233 2484 3273
rect 4144 3233 4184 3273
rect 5844 3233 5884 3273
rect 6644 3233 6684 3273
rect 8344 3233 8384 3273
rect 9544 3233 9584 3273
rect 3394 3040 3434 3080
rect 2054 2900 2094 2940
rect 644 2808 684 2848
rect 6074 3040 6114 3080
rect 4734 2900 4774 2940
rect 7644 2808 7684 2848
rect 9344 2808 9384 2848
rect 844 2354 884 2394
rect 2104 2354 2144 2394
rect 3284 2354 3324 2394
rect 9344 2066 9384 2106
rect 7644 1954 7684 1994
rect 6164 1842 6204 1882
rect 4824 1730 4864 1770
rect 614 1386 654 1426
rect 1954 1386 1994 1426
rect 3494 1386 3534 1426
rect 4834 1386 4874 1426
rect 5974 1386 6014 1426
rect 7314 1386 7354 1426
rect 8854 1386 8894 1426
rect 10194 1386 10234 1426
rect 2054 848 2094 888
rect 2724 848 2764 888
rect 714 470 754 510
rect 1384 470 1424 510
rect 1906 200 1946 240
rect 3394 596 3434 636
rect 4064 722 4104 762
rect 3246 200 3286 240
rect 4734 722 4774 762
rect 5404 596 5444 636
rect 4586 200 4626 240
rect 7414 722 7454 762
rect 6074 596 6114 636
rect 10094 848 10134 888
rect 8754 470 8794 510
rect 5926 200 5966 240
<< metal2 >>
rect 1876 7360 1976 7390
rect 1876 7320 1906 7360
rect 1946 7320 1976 7360
rect 1876 7290 1976 7320
rect 3216 7360 3316 7390
rect 3216 7320 3246 7360
rect 3286 7320 3316 7360
rect 3216 7290 3316 7320
rect 4556 7360 4656 7390
rect 4556 7320 4586 7360
rect 4626 7320 4656 7360
rect 4556 7290 4656 7320
rect 5896 7360 5996 7390
rect 5896 7320 5926 7360
rect 5966 7320 5996 7360
rect 5896 7290 5996 7320
rect 3385 7050 3394 7090
rect 3434 7050 4064 7090
rect 4104 7050 6074 7090
rect 6114 7050 10194 7090
rect 10234 7050 10243 7090
rect 705 6924 714 6964
rect 754 6924 1384 6964
rect 1424 6924 4834 6964
rect 4874 6924 8754 6964
rect 8794 6924 8803 6964
rect 2045 6798 2054 6838
rect 2094 6798 2724 6838
rect 2764 6798 3494 6838
rect 3534 6798 10094 6838
rect 10134 6798 10143 6838
rect 4725 6672 4734 6712
rect 4774 6672 5404 6712
rect 5444 6672 7414 6712
rect 7454 6672 8854 6712
rect 8894 6672 8903 6712
rect 894 6225 1914 6536
rect 3574 6225 4594 6536
rect 6254 6402 7274 6536
rect 6254 6362 6744 6402
rect 6784 6362 7274 6402
rect 6254 6225 7274 6362
rect 8934 6402 9954 6536
rect 8934 6362 9424 6402
rect 9464 6362 9954 6402
rect 8934 6225 9954 6362
rect 3438 6134 3494 6174
rect 3534 6134 3590 6174
rect 4778 6134 4834 6174
rect 4874 6134 4930 6174
rect 8798 6134 8854 6174
rect 8894 6134 8950 6174
rect 10138 6134 10194 6174
rect 10234 6134 10290 6174
rect 24 6042 714 6082
rect 754 6042 6074 6082
rect 6114 6042 6123 6082
rect 24 6024 144 6042
rect 24 5902 2054 5942
rect 2094 5902 7414 5942
rect 7454 5902 7463 5942
rect 24 5832 144 5902
rect 4815 5790 4824 5830
rect 4864 5790 6744 5830
rect 6784 5790 6793 5830
rect 6155 5678 6164 5718
rect 6204 5678 9424 5718
rect 9464 5678 9473 5718
rect 2715 5566 2724 5606
rect 2764 5566 7644 5606
rect 7684 5566 7693 5606
rect 5395 5454 5404 5494
rect 5444 5454 9344 5494
rect 9384 5454 9393 5494
rect 788 5166 844 5206
rect 884 5166 940 5206
rect 2048 5166 2104 5206
rect 2144 5166 2200 5206
rect 3228 5166 3284 5206
rect 3324 5166 3380 5206
rect 2234 4980 3254 5114
rect 2234 4940 2724 4980
rect 2764 4940 3254 4980
rect 2234 4803 3254 4940
rect 4914 4980 5934 5114
rect 4914 4940 5404 4980
rect 5444 4940 5934 4980
rect 4914 4803 5934 4940
rect 24 4712 644 4752
rect 684 4712 693 4752
rect 7635 4712 7644 4752
rect 7684 4712 9344 4752
rect 9384 4712 10774 4752
rect 10814 4712 10823 4752
rect 24 4680 144 4712
rect 815 4620 824 4660
rect 864 4620 2054 4660
rect 2094 4620 4734 4660
rect 4774 4620 4783 4660
rect 555 4480 564 4520
rect 604 4480 3394 4520
rect 3434 4480 6074 4520
rect 6114 4480 6123 4520
rect 1614 4327 1714 4357
rect 1614 4287 1644 4327
rect 1684 4287 1714 4327
rect 1614 4257 1714 4287
rect 2414 4327 2514 4357
rect 2414 4287 2444 4327
rect 2484 4287 2514 4327
rect 2414 4257 2514 4287
rect 4114 4327 4214 4357
rect 4114 4287 4144 4327
rect 4184 4287 4214 4327
rect 4114 4257 4214 4287
rect 5814 4327 5914 4357
rect 5814 4287 5844 4327
rect 5884 4287 5914 4327
rect 5814 4257 5914 4287
rect 6614 4327 6714 4357
rect 6614 4287 6644 4327
rect 6684 4287 6714 4327
rect 6614 4257 6714 4287
rect 8314 4327 8414 4357
rect 8314 4287 8344 4327
rect 8384 4287 8414 4327
rect 8314 4257 8414 4287
rect 9514 4327 9614 4357
rect 9514 4287 9544 4327
rect 9584 4287 9614 4327
rect 9514 4257 9614 4287
rect 564 4104 604 4160
rect 564 4008 604 4064
rect 7304 4104 7344 4160
rect 7304 4008 7344 4064
rect 9044 4104 9084 4160
rect 9044 4008 9084 4064
rect 824 3496 864 3552
rect 824 3400 864 3456
rect 7304 3496 7344 3552
rect 7304 3400 7344 3456
rect 9044 3496 9084 3552
rect 9044 3400 9084 3456
rect 1614 3273 1714 3303
rect 1614 3233 1644 3273
rect 1684 3233 1714 3273
rect 1614 3203 1714 3233
rect 2414 3273 2514 3303
rect 2414 3233 2444 3273
rect 2484 3233 2514 3273
rect 2414 3203 2514 3233
rect 4114 3273 4214 3303
rect 4114 3233 4144 3273
rect 4184 3233 4214 3273
rect 4114 3203 4214 3233
rect 5814 3273 5914 3303
rect 5814 3233 5844 3273
rect 5884 3233 5914 3273
rect 5814 3203 5914 3233
rect 6614 3273 6714 3303
rect 6614 3233 6644 3273
rect 6684 3233 6714 3273
rect 6614 3203 6714 3233
rect 8314 3273 8414 3303
rect 8314 3233 8344 3273
rect 8384 3233 8414 3273
rect 8314 3203 8414 3233
rect 9514 3273 9614 3303
rect 9514 3233 9544 3273
rect 9584 3233 9614 3273
rect 9514 3203 9614 3233
rect 555 3040 564 3080
rect 604 3040 3394 3080
rect 3434 3040 6074 3080
rect 6114 3040 6123 3080
rect 815 2900 824 2940
rect 864 2900 2054 2940
rect 2094 2900 4734 2940
rect 4774 2900 4783 2940
rect 24 2808 644 2848
rect 684 2808 693 2848
rect 7635 2808 7644 2848
rect 7684 2808 9344 2848
rect 9384 2808 10774 2848
rect 10814 2808 10823 2848
rect 24 2760 144 2808
rect 2234 2620 3254 2757
rect 2234 2580 2724 2620
rect 2764 2580 3254 2620
rect 2234 2446 3254 2580
rect 4914 2620 5934 2757
rect 4914 2580 5404 2620
rect 5444 2580 5934 2620
rect 4914 2446 5934 2580
rect 788 2354 844 2394
rect 884 2354 940 2394
rect 2048 2354 2104 2394
rect 2144 2354 2200 2394
rect 3228 2354 3284 2394
rect 3324 2354 3380 2394
rect 5395 2066 5404 2106
rect 5444 2066 9344 2106
rect 9384 2066 9393 2106
rect 2715 1954 2724 1994
rect 2764 1954 7644 1994
rect 7684 1954 7693 1994
rect 6155 1842 6164 1882
rect 6204 1842 9424 1882
rect 9464 1842 9473 1882
rect 4815 1730 4824 1770
rect 4864 1730 6744 1770
rect 6784 1730 6793 1770
rect 558 1386 614 1426
rect 654 1386 710 1426
rect 1898 1386 1954 1426
rect 1994 1386 2050 1426
rect 3438 1386 3494 1426
rect 3534 1386 3590 1426
rect 4778 1386 4834 1426
rect 4874 1386 4930 1426
rect 5918 1386 5974 1426
rect 6014 1386 6070 1426
rect 7258 1386 7314 1426
rect 7354 1386 7410 1426
rect 8798 1386 8854 1426
rect 8894 1386 8950 1426
rect 10138 1386 10194 1426
rect 10234 1386 10290 1426
rect 894 1024 1914 1335
rect 3574 1024 4594 1335
rect 6254 1198 7274 1335
rect 6254 1158 6744 1198
rect 6784 1158 7274 1198
rect 6254 1024 7274 1158
rect 8934 1198 9954 1335
rect 8934 1158 9424 1198
rect 9464 1158 9954 1198
rect 8934 1024 9954 1158
rect 2045 848 2054 888
rect 2094 848 2724 888
rect 2764 848 5974 888
rect 6014 848 10094 888
rect 10134 848 10143 888
rect 10692 762 10812 792
rect 605 722 614 762
rect 654 722 4064 762
rect 4104 722 4734 762
rect 4774 722 7414 762
rect 7454 722 10812 762
rect 1945 596 1954 636
rect 1994 596 3394 636
rect 3434 596 5404 636
rect 5444 596 6074 636
rect 6114 596 10812 636
rect 10692 552 10812 596
rect 705 470 714 510
rect 754 470 1384 510
rect 1424 470 7314 510
rect 7354 470 8754 510
rect 8794 470 8803 510
rect 1876 240 1976 270
rect 1876 200 1906 240
rect 1946 200 1976 240
rect 1876 170 1976 200
rect 3216 240 3316 270
rect 3216 200 3246 240
rect 3286 200 3316 240
rect 3216 170 3316 200
rect 4556 240 4656 270
rect 4556 200 4586 240
rect 4626 200 4656 240
rect 4556 170 4656 200
rect 5896 240 5996 270
rect 5896 200 5926 240
rect 5966 200 5996 240
rect 5896 170 5996 200
<< via2 >>
rect 1906 7320 1946 7360
rect 3246 7320 3286 7360
rect 4586 7320 4626 7360
rect 5926 7320 5966 7360
rect 10194 7050 10234 7090
rect 4834 6924 4874 6964
rect 3494 6798 3534 6838
rect 8854 6672 8894 6712
rect 2104 6362 2144 6402
rect 3284 6362 3324 6402
rect 6744 6362 6784 6402
rect 9424 6362 9464 6402
rect 3494 6134 3534 6174
rect 4834 6134 4874 6174
rect 8854 6134 8894 6174
rect 10194 6134 10234 6174
rect 6744 5790 6784 5830
rect 9424 5678 9464 5718
rect 2724 5566 2764 5606
rect 5404 5454 5444 5494
rect 844 5166 884 5206
rect 2104 5166 2144 5206
rect 3284 5166 3324 5206
rect 564 4940 604 4980
rect 2724 4940 2764 4980
rect 5404 4940 5444 4980
rect 7304 4940 7344 4980
rect 9044 4940 9084 4980
rect 10774 4712 10814 4752
rect 824 4620 864 4660
rect 564 4480 604 4520
rect 1644 4287 1684 4327
rect 2444 4287 2484 4327
rect 4144 4287 4184 4327
rect 5844 4287 5884 4327
rect 6644 4287 6684 4327
rect 8344 4287 8384 4327
rect 9544 4287 9584 4327
rect 564 4064 604 4104
rect 7304 4064 7344 4104
rect 9044 4064 9084 4104
rect 824 3456 864 3496
rect 7304 3456 7344 3496
rect 9044 3456 9084 3496
rect 1644 3233 1684 3273
rect 2444 3233 2484 3273
rect 4144 3233 4184 3273
rect 5844 3233 5884 3273
rect 6644 3233 6684 3273
rect 8344 3233 8384 3273
rect 9544 3233 9584 3273
rect 564 3040 604 3080
rect 824 2900 864 2940
rect 10774 2808 10814 2848
rect 824 2580 864 2620
rect 2724 2580 2764 2620
rect 5404 2580 5444 2620
rect 7304 2580 7344 2620
rect 9044 2580 9084 2620
rect 844 2354 884 2394
rect 2104 2354 2144 2394
rect 3284 2354 3324 2394
rect 5404 2066 5444 2106
rect 2724 1954 2764 1994
rect 9424 1842 9464 1882
rect 6744 1730 6784 1770
rect 614 1386 654 1426
rect 1954 1386 1994 1426
rect 3494 1386 3534 1426
rect 4834 1386 4874 1426
rect 5974 1386 6014 1426
rect 7314 1386 7354 1426
rect 8854 1386 8894 1426
rect 10194 1386 10234 1426
rect 2104 1158 2144 1198
rect 3284 1158 3324 1198
rect 6744 1158 6784 1198
rect 9424 1158 9464 1198
rect 5974 848 6014 888
rect 614 722 654 762
rect 1954 596 1994 636
rect 7314 470 7354 510
rect 1906 200 1946 240
rect 3246 200 3286 240
rect 4586 200 4626 240
rect 5926 200 5966 240
<< metal3 >>
rect 844 7360 884 7369
rect 844 5206 884 7320
rect 844 5157 884 5166
rect 1244 7360 1284 7369
rect 564 4980 604 4989
rect 564 4520 604 4940
rect 564 4104 604 4480
rect 564 3080 604 4064
rect 564 3031 604 3040
rect 824 4660 864 4669
rect 824 3496 864 4620
rect 824 2940 864 3456
rect 824 2620 864 2900
rect 824 2571 864 2580
rect 844 2394 884 2403
rect 614 1426 654 1435
rect 614 762 654 1386
rect 614 713 654 722
rect 844 240 884 2354
rect 844 191 884 200
rect 1244 240 1284 7320
rect 1876 7360 1976 7390
rect 1876 7320 1906 7360
rect 1946 7320 1976 7360
rect 1876 7290 1976 7320
rect 3216 7360 3316 7390
rect 3216 7320 3246 7360
rect 3286 7320 3316 7360
rect 3216 7290 3316 7320
rect 4556 7360 4656 7390
rect 4556 7320 4586 7360
rect 4626 7320 4656 7360
rect 4556 7290 4656 7320
rect 5896 7360 5996 7390
rect 5896 7320 5926 7360
rect 5966 7320 5996 7360
rect 5896 7290 5996 7320
rect 10544 7360 10584 7369
rect 10194 7090 10234 7099
rect 4834 6964 4874 6973
rect 3494 6838 3534 6847
rect 2104 6402 2144 6411
rect 2104 5206 2144 6362
rect 3284 6402 3324 6411
rect 2104 5157 2144 5166
rect 2724 5606 2764 5615
rect 2724 4980 2764 5566
rect 3284 5206 3324 6362
rect 3284 5157 3324 5166
rect 3494 6174 3534 6798
rect 2724 4931 2764 4940
rect 1614 4327 1714 4357
rect 1614 4287 1644 4327
rect 1684 4287 1714 4327
rect 1614 4257 1714 4287
rect 2414 4327 2514 4357
rect 2414 4287 2444 4327
rect 2484 4287 2514 4327
rect 2414 4257 2514 4287
rect 1614 3273 1714 3303
rect 1614 3233 1644 3273
rect 1684 3233 1714 3273
rect 1614 3203 1714 3233
rect 2414 3273 2514 3303
rect 2414 3233 2444 3273
rect 2484 3233 2514 3273
rect 2414 3203 2514 3233
rect 2724 2620 2764 2629
rect 2104 2394 2144 2403
rect 1954 1426 1994 1435
rect 1954 636 1994 1386
rect 2104 1198 2144 2354
rect 2724 1994 2764 2580
rect 2724 1945 2764 1954
rect 3284 2394 3324 2403
rect 2104 1149 2144 1158
rect 3284 1198 3324 2354
rect 3494 1426 3534 6134
rect 4834 6174 4874 6924
rect 8854 6712 8894 6721
rect 4114 4327 4214 4357
rect 4114 4287 4144 4327
rect 4184 4287 4214 4327
rect 4114 4257 4214 4287
rect 4114 3273 4214 3303
rect 4114 3233 4144 3273
rect 4184 3233 4214 3273
rect 4114 3203 4214 3233
rect 3494 1377 3534 1386
rect 4834 1426 4874 6134
rect 6744 6402 6784 6411
rect 6744 5830 6784 6362
rect 6744 5781 6784 5790
rect 8854 6174 8894 6672
rect 5404 5494 5444 5503
rect 5404 4980 5444 5454
rect 5404 4931 5444 4940
rect 7304 4980 7344 4989
rect 5814 4327 5914 4357
rect 5814 4287 5844 4327
rect 5884 4287 5914 4327
rect 5814 4257 5914 4287
rect 6614 4327 6714 4357
rect 6614 4287 6644 4327
rect 6684 4287 6714 4327
rect 6614 4257 6714 4287
rect 7304 4104 7344 4940
rect 8314 4327 8414 4357
rect 8314 4287 8344 4327
rect 8384 4287 8414 4327
rect 8314 4257 8414 4287
rect 7304 4055 7344 4064
rect 7304 3496 7344 3505
rect 5814 3273 5914 3303
rect 5814 3233 5844 3273
rect 5884 3233 5914 3273
rect 5814 3203 5914 3233
rect 6614 3273 6714 3303
rect 6614 3233 6644 3273
rect 6684 3233 6714 3273
rect 6614 3203 6714 3233
rect 5404 2620 5444 2629
rect 5404 2106 5444 2580
rect 7304 2620 7344 3456
rect 8314 3273 8414 3303
rect 8314 3233 8344 3273
rect 8384 3233 8414 3273
rect 8314 3203 8414 3233
rect 7304 2571 7344 2580
rect 5404 2057 5444 2066
rect 6744 1770 6784 1779
rect 4834 1377 4874 1386
rect 5974 1426 6014 1435
rect 3284 1149 3324 1158
rect 5974 888 6014 1386
rect 6744 1198 6784 1730
rect 6744 1149 6784 1158
rect 7314 1426 7354 1435
rect 5974 839 6014 848
rect 1954 587 1994 596
rect 7314 510 7354 1386
rect 8854 1426 8894 6134
rect 9424 6402 9464 6411
rect 9424 5718 9464 6362
rect 9424 5669 9464 5678
rect 10194 6174 10234 7050
rect 9044 4980 9084 4989
rect 9044 4104 9084 4940
rect 9514 4327 9614 4357
rect 9514 4287 9544 4327
rect 9584 4287 9614 4327
rect 9514 4257 9614 4287
rect 9044 4055 9084 4064
rect 9044 3496 9084 3505
rect 9044 2620 9084 3456
rect 9514 3273 9614 3303
rect 9514 3233 9544 3273
rect 9584 3233 9614 3273
rect 9514 3203 9614 3233
rect 9044 2571 9084 2580
rect 8854 1377 8894 1386
rect 9424 1882 9464 1891
rect 9424 1198 9464 1842
rect 10194 1426 10234 6134
rect 10194 1377 10234 1386
rect 9424 1149 9464 1158
rect 7314 461 7354 470
rect 1244 191 1284 200
rect 1876 240 1976 270
rect 1876 200 1906 240
rect 1946 200 1976 240
rect 1876 170 1976 200
rect 3216 240 3316 270
rect 3216 200 3246 240
rect 3286 200 3316 240
rect 3216 170 3316 200
rect 4556 240 4656 270
rect 4556 200 4586 240
rect 4626 200 4656 240
rect 4556 170 4656 200
rect 5896 240 5996 270
rect 5896 200 5926 240
rect 5966 200 5996 240
rect 5896 170 5996 200
rect 10544 240 10584 7320
rect 10764 4752 10824 4761
rect 10764 4712 10774 4752
rect 10814 4712 10824 4752
rect 10764 2848 10824 4712
rect 10764 2808 10774 2848
rect 10814 2808 10824 2848
rect 10764 2799 10824 2808
rect 10544 191 10584 200
<< via3 >>
rect 844 7320 884 7360
rect 1244 7320 1284 7360
rect 844 200 884 240
rect 1906 7320 1946 7360
rect 3246 7320 3286 7360
rect 4586 7320 4626 7360
rect 5926 7320 5966 7360
rect 10544 7320 10584 7360
rect 1644 4287 1684 4327
rect 2444 4287 2484 4327
rect 1644 3233 1684 3273
rect 2444 3233 2484 3273
rect 4144 4287 4184 4327
rect 4144 3233 4184 3273
rect 5844 4287 5884 4327
rect 6644 4287 6684 4327
rect 8344 4287 8384 4327
rect 5844 3233 5884 3273
rect 6644 3233 6684 3273
rect 8344 3233 8384 3273
rect 9544 4287 9584 4327
rect 9544 3233 9584 3273
rect 1244 200 1284 240
rect 1906 200 1946 240
rect 3246 200 3286 240
rect 4586 200 4626 240
rect 5926 200 5966 240
rect 10544 200 10584 240
<< metal4 >>
rect 0 7360 10848 7480
rect 0 7320 844 7360
rect 884 7320 1244 7360
rect 1284 7320 1906 7360
rect 1946 7320 3246 7360
rect 3286 7320 4586 7360
rect 4626 7320 5926 7360
rect 5966 7320 10544 7360
rect 10584 7320 10848 7360
rect 0 7160 10848 7320
rect 0 4327 10848 4434
rect 0 4287 1644 4327
rect 1684 4287 2444 4327
rect 2484 4287 4144 4327
rect 4184 4287 5844 4327
rect 5884 4287 6644 4327
rect 6684 4287 8344 4327
rect 8384 4287 9544 4327
rect 9584 4287 10848 4327
rect 0 3273 10848 4287
rect 0 3233 1644 3273
rect 1684 3233 2444 3273
rect 2484 3233 4144 3273
rect 4184 3233 5844 3273
rect 5884 3233 6644 3273
rect 6684 3233 8344 3273
rect 8384 3233 9544 3273
rect 9584 3233 10848 3273
rect 0 3126 10848 3233
rect 0 240 10848 400
rect 0 200 844 240
rect 884 200 1244 240
rect 1284 200 1906 240
rect 1946 200 3246 240
rect 3286 200 4586 240
rect 4626 200 5926 240
rect 5966 200 10544 240
rect 10584 200 10848 240
rect 0 80 10848 200
use npn13G2  npn13G2_0 ../../build/devices
timestamp 1592079479
transform 1 0 734 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_1
timestamp 1592079479
transform 1 0 2074 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_2
timestamp 1592079479
transform 1 0 3414 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_3
timestamp 1592079479
transform 1 0 4754 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_4
timestamp 1592079479
transform 1 0 6094 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_5
timestamp 1592079479
transform 1 0 7434 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_6
timestamp 1592079479
transform 1 0 8774 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_7
timestamp 1592079479
transform 1 0 10114 0 1 6382
box -656 -652 656 742
use npn13G2  npn13G2_8
timestamp 1592079479
transform 1 0 734 0 1 4960
box -656 -652 656 742
use npn13G2  npn13G2_9
timestamp 1592079479
transform 1 0 2074 0 1 4960
box -656 -652 656 742
use npn13G2  npn13G2_10
timestamp 1592079479
transform 1 0 3414 0 1 4960
box -656 -652 656 742
use npn13G2  npn13G2_11
timestamp 1592079479
transform 1 0 4754 0 1 4960
box -656 -652 656 742
use npn13G2  npn13G2_12
timestamp 1592079479
transform 1 0 6094 0 1 4960
box -656 -652 656 742
use npn13G2  npn13G2_13
timestamp 1592079479
transform 1 0 734 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_14
timestamp 1592079479
transform 1 0 2074 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_15
timestamp 1592079479
transform 1 0 3414 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_16
timestamp 1592079479
transform 1 0 4754 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_17
timestamp 1592079479
transform 1 0 6094 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_18
timestamp 1592079479
transform 1 0 7434 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_19
timestamp 1592079479
transform 1 0 8774 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_20
timestamp 1592079479
transform 1 0 10114 0 -1 1178
box -656 -652 656 742
use npn13G2  npn13G2_21
timestamp 1592079479
transform 1 0 734 0 -1 2600
box -656 -652 656 742
use npn13G2  npn13G2_22
timestamp 1592079479
transform 1 0 2074 0 -1 2600
box -656 -652 656 742
use npn13G2  npn13G2_23
timestamp 1592079479
transform 1 0 3414 0 -1 2600
box -656 -652 656 742
use npn13G2  npn13G2_24
timestamp 1592079479
transform 1 0 4754 0 -1 2600
box -656 -652 656 742
use npn13G2  npn13G2_25
timestamp 1592079479
transform 1 0 6094 0 -1 2600
box -656 -652 656 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_0 ../../build/devices
timestamp 2083213696
transform 1 0 7434 0 1 4960
box -656 -652 1026 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_1
timestamp 2083213696
transform 1 0 9144 0 1 4960
box -656 -652 1026 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_2
timestamp 2083213696
transform 1 0 7434 0 -1 2600
box -656 -652 1026 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_3
timestamp 2083213696
transform 1 0 9144 0 -1 2600
box -656 -652 1026 742
use zv_rppd_w0p5_l22  zv_rppd_w0p5_l22_0 ../../build/devices
timestamp 2083213696
transform 0 1 640 -1 0 4134
box 0 -86 100 4486
use zv_rppd_w0p5_l22  zv_rppd_w0p5_l22_1
timestamp 2083213696
transform 0 1 900 -1 0 3526
box 0 -86 100 4486
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_0 ../../build/devices
timestamp 2083213696
transform 0 1 5480 -1 0 7440
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_1
timestamp 2083213696
transform 0 1 2800 -1 0 7440
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_2
timestamp 2083213696
transform 0 1 1460 -1 0 7440
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_3
timestamp 2083213696
transform 0 1 4140 -1 0 7440
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_4
timestamp 2083213696
transform 0 1 2800 -1 0 320
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_5
timestamp 2083213696
transform 0 1 4140 -1 0 320
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_6
timestamp 2083213696
transform 0 1 5480 -1 0 320
box 0 -86 200 496
use zv_rppd_w1_l2p05  zv_rppd_w1_l2p05_7
timestamp 2083213696
transform 0 1 1460 -1 0 320
box 0 -86 200 496
use zv_rppd_w1_l3p6  zv_rppd_w1_l3p6_0 ../../build/devices
timestamp 2083213696
transform 0 1 7380 -1 0 4184
box 0 -86 200 806
use zv_rppd_w1_l3p6  zv_rppd_w1_l3p6_1
timestamp 2083213696
transform 0 1 9120 -1 0 4184
box 0 -86 200 806
use zv_rppd_w1_l3p6  zv_rppd_w1_l3p6_2
timestamp 2083213696
transform 0 1 7380 -1 0 3576
box 0 -86 200 806
use zv_rppd_w1_l3p6  zv_rppd_w1_l3p6_3
timestamp 2083213696
transform 0 1 9120 -1 0 3576
box 0 -86 200 806
<< labels >>
rlabel metal2 24 6024 144 6072 0 D
port 1 nsew signal input
rlabel metal2 24 5832 144 5880 0 D_N
port 2 nsew signal input
rlabel metal2 24 4680 144 4728 0 CK
port 3 nsew signal input
rlabel metal2 24 2760 144 2808 0 CK_N
port 4 nsew signal input
rlabel metal2 10692 744 10812 792 0 Q
port 5 nsew signal output
rlabel metal2 10692 552 10812 600 0 Q_N
port 6 nsew signal output
rlabel metal4 0 7160 10848 7480 0 VCC
port 7 nsew power bidirectional
rlabel metal4 0 3126 10848 4434 0 VSS
port 8 nsew ground bidirectional
rlabel metal3 10764 2799 10824 4761 0 VBIAS
port 9 nsew signal input
rlabel metal4 0 80 10848 400 0 VCC
port 7 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 10848 7560
<< end >>
