magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1000 15203 50536 19861
rect -1000 14812 54088 15203
rect 62264 14812 76648 15203
rect -1000 9112 86824 14812
rect -1000 4740 56872 9112
rect 62264 9099 76648 9112
rect 65432 4740 79816 5131
rect 83240 4740 97624 5131
rect -1000 -960 103048 4740
rect 20696 -975 24040 -960
rect 27464 -975 30808 -960
rect 65432 -973 79816 -960
rect 83240 -973 97624 -960
<< metal4 >>
rect 6142 18736 6242 18756
rect 18526 18736 18626 18756
rect 30910 18736 31010 18756
rect 43294 18736 43394 18756
rect 6142 16799 6242 16819
rect 18526 16799 18626 16819
rect 30910 16799 31010 16819
rect 43294 16799 43394 16819
rect 6142 14862 6242 14882
rect 18526 14862 18626 14882
rect 30910 14862 31010 14882
rect 43294 14862 43394 14882
rect 46846 14078 46946 14098
rect 69406 14078 69506 14098
rect 5038 13722 5138 13742
rect 15214 13722 15314 13742
rect 25390 13722 25490 13742
rect 35566 13722 35666 13742
rect 58126 13722 58226 13742
rect 80686 13722 80786 13742
rect 46846 12141 46946 12161
rect 69406 12141 69506 12161
rect 5038 11952 5138 11972
rect 15214 11952 15314 11972
rect 25390 11952 25490 11972
rect 35566 11952 35666 11972
rect 58126 11952 58226 11972
rect 80686 11952 80786 11972
rect 46846 10204 46946 10224
rect 69406 10204 69506 10224
rect 5038 10182 5138 10202
rect 15214 10182 15314 10202
rect 25390 10182 25490 10202
rect 35566 10182 35666 10202
rect 58126 10182 58226 10202
rect 80686 10182 80786 10202
rect 622 9476 722 9496
rect 1966 9476 2066 9496
rect 3310 9476 3410 9496
rect 4654 9476 4754 9496
rect 16174 9476 16274 9496
rect 27694 9476 27794 9496
rect 41422 9476 41522 9496
rect 55150 9476 55250 9496
rect 622 9226 722 9246
rect 1966 9226 2066 9246
rect 3310 9226 3410 9246
rect 4654 9226 4754 9246
rect 16174 9226 16274 9246
rect 27694 9226 27794 9246
rect 41422 9226 41522 9246
rect 55150 9226 55250 9246
rect 34558 9042 34658 9062
rect 48286 9042 48386 9062
rect 10414 8686 10514 8706
rect 21934 8686 22034 8706
rect 34558 7105 34658 7125
rect 48286 7105 48386 7125
rect 10414 6916 10514 6936
rect 21934 6916 22034 6936
rect 34558 5168 34658 5188
rect 48286 5168 48386 5188
rect 10414 5146 10514 5166
rect 21934 5146 22034 5166
rect 22318 4440 22418 4460
rect 29086 4440 29186 4460
rect 22318 4190 22418 4210
rect 29086 4190 29186 4210
rect 72574 4006 72674 4026
rect 90382 4006 90482 4026
rect 2662 3650 2762 3670
rect 8086 3650 8186 3670
rect 13510 3650 13610 3670
rect 18934 3650 19034 3670
rect 25702 3650 25802 3670
rect 32470 3650 32570 3670
rect 40270 3650 40370 3670
rect 48070 3650 48170 3670
rect 55870 3650 55970 3670
rect 63670 3650 63770 3670
rect 81478 3650 81578 3670
rect 99286 3650 99386 3670
rect 72574 2069 72674 2089
rect 90382 2069 90482 2089
rect 2662 1880 2762 1900
rect 8086 1880 8186 1900
rect 13510 1880 13610 1900
rect 18934 1880 19034 1900
rect 25702 1880 25802 1900
rect 32470 1880 32570 1900
rect 40270 1880 40370 1900
rect 48070 1880 48170 1900
rect 55870 1880 55970 1900
rect 63670 1880 63770 1900
rect 81478 1880 81578 1900
rect 99286 1880 99386 1900
rect 72574 132 72674 152
rect 90382 132 90482 152
rect 2662 110 2762 130
rect 8086 110 8186 130
rect 13510 110 13610 130
rect 18934 110 19034 130
rect 25702 110 25802 130
rect 32470 110 32570 130
rect 40270 110 40370 130
rect 48070 110 48170 130
rect 55870 110 55970 130
rect 63670 110 63770 130
rect 81478 110 81578 130
rect 99286 110 99386 130
use cml_bias  cml_bias_0 ../cml_bias
timestamp 1
transform 1 0 21696 0 1 0
box 0 25 1344 4524
use cml_bias  cml_bias_1
timestamp 1
transform 1 0 28464 0 1 0
box 0 25 1344 4524
use cml_bias  cml_bias_2
timestamp 1
transform -1 0 1344 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_3
timestamp 1
transform 1 0 1344 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_4
timestamp 1
transform 1 0 2688 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_5
timestamp 1
transform -1 0 5376 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_6
timestamp 1
transform 1 0 15552 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_7
timestamp 1
transform -1 0 28416 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_8
timestamp 1
transform 1 0 40800 0 1 5036
box 0 25 1344 4524
use cml_bias  cml_bias_9
timestamp 1
transform -1 0 55872 0 1 5036
box 0 25 1344 4524
use cml_dff_di_1  cml_dff_di_1_0 ../cml_dff_di_1
timestamp 1
transform -1 0 5424 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_1
timestamp 1
transform 1 0 5424 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_2
timestamp 1
transform 1 0 10848 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_3
timestamp 1
transform -1 0 21696 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_4
timestamp 1
transform 1 0 23040 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_5
timestamp 1
transform -1 0 35232 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_6
timestamp 1
transform 1 0 45408 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_7
timestamp 1
transform -1 0 66432 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_8
timestamp 1
transform 1 0 78816 0 1 0
box 0 40 5424 3740
use cml_dff_di_1  cml_dff_di_1_9
timestamp 1
transform -1 0 102048 0 1 0
box 0 40 5424 3740
use cml_dff_gfc_1  cml_dff_gfc_1_0 ../cml_dff_gfc_1
timestamp 1
transform 1 0 35232 0 1 0
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_1
timestamp 1
transform 1 0 50832 0 1 0
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_2
timestamp 1
transform 1 0 5376 0 1 5036
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_3
timestamp 1
transform 1 0 16896 0 1 5036
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_4
timestamp 1
transform -1 0 10176 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_5
timestamp 1
transform 1 0 10176 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_6
timestamp 1
transform 1 0 20352 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_7
timestamp 1
transform -1 0 40704 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_8
timestamp 1
transform 1 0 53088 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_1  cml_dff_gfc_1_9
timestamp 1
transform -1 0 85824 0 1 10072
box 0 40 10176 3740
use cml_dff_gfc_2  cml_dff_gfc_2_0 ../cml_dff_gfc_2
timestamp 1
transform 1 0 66432 0 1 0
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_1
timestamp 1
transform 1 0 84240 0 1 0
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_2
timestamp 1
transform 1 0 28416 0 1 5036
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_3
timestamp 1
transform 1 0 42144 0 1 5036
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_4
timestamp 1
transform 1 0 40704 0 1 10072
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_5
timestamp 1
transform 1 0 63264 0 1 10072
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_6
timestamp 1
transform -1 0 12384 0 1 14730
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_7
timestamp 1
transform 1 0 12384 0 1 14730
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_8
timestamp 1
transform 1 0 24768 0 1 14730
box 0 27 12384 4131
use cml_dff_gfc_2  cml_dff_gfc_2_9
timestamp 1
transform -1 0 49536 0 1 14730
box 0 27 12384 4131
<< labels >>
rlabel metal4 2662 3650 2762 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 2662 1880 2762 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 2662 110 2762 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 8086 3650 8186 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 8086 1880 8186 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 8086 110 8186 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 13510 3650 13610 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 13510 1880 13610 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 13510 110 13610 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 18934 3650 19034 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 18934 1880 19034 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 18934 110 19034 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 22318 4190 22418 4210 0 VCC
port 1 nsew power bidirectional
rlabel metal4 22318 4440 22418 4460 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 25702 3650 25802 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 25702 1880 25802 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 25702 110 25802 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 29086 4190 29186 4210 0 VCC
port 1 nsew power bidirectional
rlabel metal4 29086 4440 29186 4460 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 32470 3650 32570 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 32470 1880 32570 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 32470 110 32570 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 40270 3650 40370 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 40270 1880 40370 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 40270 110 40370 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 48070 3650 48170 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 48070 1880 48170 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 48070 110 48170 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 55870 3650 55970 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 55870 1880 55970 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 55870 110 55970 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 63670 3650 63770 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 63670 1880 63770 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 63670 110 63770 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 72574 4006 72674 4026 0 VCC
port 1 nsew power bidirectional
rlabel metal4 72574 2069 72674 2089 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 72574 132 72674 152 0 VCC
port 1 nsew power bidirectional
rlabel metal4 81478 3650 81578 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 81478 1880 81578 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 81478 110 81578 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 90382 4006 90482 4026 0 VCC
port 1 nsew power bidirectional
rlabel metal4 90382 2069 90482 2089 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 90382 132 90482 152 0 VCC
port 1 nsew power bidirectional
rlabel metal4 99286 3650 99386 3670 0 VCC
port 1 nsew power bidirectional
rlabel metal4 99286 1880 99386 1900 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 99286 110 99386 130 0 VCC
port 1 nsew power bidirectional
rlabel metal4 622 9226 722 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 622 9476 722 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 1966 9226 2066 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 1966 9476 2066 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 3310 9226 3410 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 3310 9476 3410 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 4654 9226 4754 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 4654 9476 4754 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 10414 8686 10514 8706 0 VCC
port 1 nsew power bidirectional
rlabel metal4 10414 6916 10514 6936 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 10414 5146 10514 5166 0 VCC
port 1 nsew power bidirectional
rlabel metal4 16174 9226 16274 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 16174 9476 16274 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 21934 8686 22034 8706 0 VCC
port 1 nsew power bidirectional
rlabel metal4 21934 6916 22034 6936 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 21934 5146 22034 5166 0 VCC
port 1 nsew power bidirectional
rlabel metal4 27694 9226 27794 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 27694 9476 27794 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 34558 9042 34658 9062 0 VCC
port 1 nsew power bidirectional
rlabel metal4 34558 7105 34658 7125 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 34558 5168 34658 5188 0 VCC
port 1 nsew power bidirectional
rlabel metal4 41422 9226 41522 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 41422 9476 41522 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 48286 9042 48386 9062 0 VCC
port 1 nsew power bidirectional
rlabel metal4 48286 7105 48386 7125 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 48286 5168 48386 5188 0 VCC
port 1 nsew power bidirectional
rlabel metal4 55150 9226 55250 9246 0 VCC
port 1 nsew power bidirectional
rlabel metal4 55150 9476 55250 9496 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 5038 13722 5138 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 5038 11952 5138 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 5038 10182 5138 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 15214 13722 15314 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 15214 11952 15314 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 15214 10182 15314 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 25390 13722 25490 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 25390 11952 25490 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 25390 10182 25490 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 35566 13722 35666 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 35566 11952 35666 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 35566 10182 35666 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 46846 14078 46946 14098 0 VCC
port 1 nsew power bidirectional
rlabel metal4 46846 12141 46946 12161 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 46846 10204 46946 10224 0 VCC
port 1 nsew power bidirectional
rlabel metal4 58126 13722 58226 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 58126 11952 58226 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 58126 10182 58226 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 69406 14078 69506 14098 0 VCC
port 1 nsew power bidirectional
rlabel metal4 69406 12141 69506 12161 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 69406 10204 69506 10224 0 VCC
port 1 nsew power bidirectional
rlabel metal4 80686 13722 80786 13742 0 VCC
port 1 nsew power bidirectional
rlabel metal4 80686 11952 80786 11972 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 80686 10182 80786 10202 0 VCC
port 1 nsew power bidirectional
rlabel metal4 6142 18736 6242 18756 0 VCC
port 1 nsew power bidirectional
rlabel metal4 6142 16799 6242 16819 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 6142 14862 6242 14882 0 VCC
port 1 nsew power bidirectional
rlabel metal4 18526 18736 18626 18756 0 VCC
port 1 nsew power bidirectional
rlabel metal4 18526 16799 18626 16819 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 18526 14862 18626 14882 0 VCC
port 1 nsew power bidirectional
rlabel metal4 30910 18736 31010 18756 0 VCC
port 1 nsew power bidirectional
rlabel metal4 30910 16799 31010 16819 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 30910 14862 31010 14882 0 VCC
port 1 nsew power bidirectional
rlabel metal4 43294 18736 43394 18756 0 VCC
port 1 nsew power bidirectional
rlabel metal4 43294 16799 43394 16819 0 VSS
port 2 nsew ground bidirectional
rlabel metal4 43294 14862 43394 14882 0 VCC
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 102048 18888
<< end >>
