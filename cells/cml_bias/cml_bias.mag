magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect 0 10916 4460 11022
rect -1922 1650 4460 10916
rect -1922 1256 4200 1650
rect 0 -1950 4200 1256
<< psubdiff >>
rect 104 7468 1734 7548
rect 104 6046 1364 6126
rect 104 4624 1364 4704
<< psubdiffcont >>
rect 124 8810 1714 8870
<< metal1 >>
rect 104 9012 2456 9022
rect 104 8972 380 9012
rect 420 8972 1180 9012
rect 1220 8972 2080 9012
rect 2120 8972 2390 9012
rect 2430 8972 2456 9012
rect 104 8962 2456 8972
rect 104 8870 1734 8962
rect 104 8810 124 8870
rect 1714 8810 1734 8870
rect 104 8800 1734 8810
rect 704 5556 764 6524
<< via1 >>
rect 380 8972 420 9012
rect 1180 8972 1220 9012
rect 2080 8972 2120 9012
rect 2390 8972 2430 9012
rect 1142 8380 1182 8420
rect 1226 8380 1266 8420
rect 1142 7926 1182 7966
rect 1226 7926 1266 7966
rect 822 6958 862 6998
rect 906 6958 946 6998
rect 834 5536 874 5576
rect 834 5082 874 5122
rect 594 4114 634 4154
rect 834 3660 874 3700
rect 2390 3660 2430 3700
rect 2080 60 2120 100
<< metal2 >>
rect 350 9012 450 9042
rect 350 8972 380 9012
rect 420 8972 450 9012
rect 350 8942 450 8972
rect 1150 9012 1250 9042
rect 1150 8972 1180 9012
rect 1220 8972 1250 9012
rect 1150 8942 1250 8972
rect 2050 9012 2150 9042
rect 2050 8972 2080 9012
rect 2120 8972 2150 9012
rect 2050 8942 2150 8972
rect 2360 9012 2460 9042
rect 2360 8972 2390 9012
rect 2430 8972 2460 9012
rect 2360 8942 2460 8972
rect 1086 8380 1142 8420
rect 1182 8380 1226 8420
rect 1266 8380 1322 8420
rect 1086 7926 1142 7966
rect 1182 7926 1226 7966
rect 1266 7926 1322 7966
rect 766 6958 822 6998
rect 862 6958 906 6998
rect 946 6958 1002 6998
rect 1254 6814 2633 6824
rect 1254 6774 2584 6814
rect 2624 6774 2633 6814
rect 1254 6730 2633 6774
rect 1254 6690 2584 6730
rect 2624 6690 2633 6730
rect 1254 6680 2633 6690
rect 778 5536 834 5576
rect 874 5536 930 5576
rect 778 5082 834 5122
rect 874 5082 930 5122
rect 538 4114 594 4154
rect 634 4114 690 4154
rect 865 3888 2080 3928
rect 2120 3888 2129 3928
rect 825 3660 834 3700
rect 874 3660 2390 3700
rect 2430 3660 2584 3700
rect 2624 3660 2633 3700
rect 2024 60 2080 100
rect 2120 60 2176 100
<< via2 >>
rect 380 8972 420 9012
rect 1180 8972 1220 9012
rect 2080 8972 2120 9012
rect 2390 8972 2430 9012
rect 1142 8380 1182 8420
rect 1226 8380 1266 8420
rect 822 8154 862 8194
rect 906 8154 946 8194
rect 1142 7926 1182 7966
rect 1226 7926 1266 7966
rect 822 6958 862 6998
rect 906 6958 946 6998
rect 2584 6774 2624 6814
rect 2584 6690 2624 6730
rect 834 5536 874 5576
rect 594 5310 634 5350
rect 834 5082 874 5122
rect 594 4114 634 4154
rect 2080 3888 2120 3928
rect 2584 3660 2624 3700
rect 2080 60 2120 100
<< metal3 >>
rect 350 9012 450 9042
rect 350 8972 380 9012
rect 420 8972 450 9012
rect 350 8942 450 8972
rect 1150 9012 1250 9042
rect 1150 8972 1180 9012
rect 1220 8972 1250 9012
rect 1150 8942 1250 8972
rect 2050 9012 2150 9042
rect 2050 8972 2080 9012
rect 2120 8972 2150 9012
rect 2050 8942 2150 8972
rect 2360 9012 2460 9042
rect 2360 8972 2390 9012
rect 2430 8972 2460 9012
rect 2360 8942 2460 8972
rect 1142 8420 1266 8429
rect 1182 8380 1226 8420
rect 822 8194 946 8203
rect 862 8154 906 8194
rect 822 6998 946 8154
rect 1142 7966 1266 8380
rect 1182 7926 1226 7966
rect 1142 7917 1266 7926
rect 862 6958 906 6998
rect 822 6949 946 6958
rect 2544 6814 2664 6824
rect 2544 6774 2584 6814
rect 2624 6774 2664 6814
rect 2544 6730 2664 6774
rect 2544 6690 2584 6730
rect 2624 6690 2664 6730
rect 24 5576 144 5592
rect 834 5576 874 5585
rect 24 5536 834 5576
rect 874 5536 883 5576
rect 594 5350 634 5359
rect 594 4154 634 5310
rect 834 5122 874 5536
rect 834 5073 874 5082
rect 594 4105 634 4114
rect 2080 3928 2120 3937
rect 2080 100 2120 3888
rect 2544 3700 2664 6690
rect 2544 3660 2584 3700
rect 2624 3660 2664 3700
rect 2544 3651 2664 3660
rect 2080 51 2120 60
<< via3 >>
rect 380 8972 420 9012
rect 1180 8972 1220 9012
rect 2080 8972 2120 9012
rect 2390 8972 2430 9012
rect 1142 8380 1182 8420
rect 1226 8380 1266 8420
<< metal4 >>
rect 0 9012 2688 9048
rect 0 8972 380 9012
rect 420 8972 1180 9012
rect 1220 8972 2080 9012
rect 2120 8972 2390 9012
rect 2430 8972 2688 9012
rect 0 8752 2688 8972
rect 0 8420 2688 8560
rect 0 8380 1142 8420
rect 1182 8380 1226 8420
rect 1266 8380 2688 8420
rect 0 8240 2688 8380
use npn13G2  npn13G2_0 ../../build/devices
timestamp 1592079479
transform 1 0 734 0 1 3908
box -656 -652 656 742
use npn13G2  npn13G2_1
timestamp 1592079479
transform 1 0 734 0 1 5330
box -656 -652 656 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_0 ../../build/devices
timestamp 2083213696
transform 1 0 734 0 1 6752
box -656 -652 1026 742
use zv_npn13g2_nx2  zv_npn13g2_nx2_1
timestamp 2083213696
transform 1 0 734 0 1 8174
box -656 -652 1026 742
use zv_rppd_w0p5_l26  zv_rppd_w0p5_l26_0 ../../build/devices
timestamp 2083213696
transform 1 0 2360 0 1 3736
box 0 -86 100 5286
use zv_rppd_w1_l44  zv_rppd_w1_l44_0 ../../build/devices
timestamp 2083213696
transform 1 0 2000 0 1 136
box 0 -86 200 8886
<< labels >>
rlabel metal3 24 5544 144 5592 0 IREF
port 1 nsew signal input
rlabel metal3 2544 3651 2664 6824 0 VBIAS
port 2 nsew signal output
rlabel metal4 0 8240 2688 8560 0 VCC
port 3 nsew power bidirectional
rlabel metal4 0 8752 2688 9048 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 9072
<< end >>
