magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1000 4740 6376 10560
rect 20696 4740 24040 5524
rect 27464 4740 30808 5524
rect -1000 -960 36232 4740
rect 20696 -975 24040 -960
rect 27464 -975 30808 -960
<< metal4 >>
rect 622 9476 722 9496
rect 1966 9476 2066 9496
rect 3310 9476 3410 9496
rect 4654 9476 4754 9496
rect 622 9226 722 9246
rect 1966 9226 2066 9246
rect 3310 9226 3410 9246
rect 4654 9226 4754 9246
rect 22318 4440 22418 4460
rect 29086 4440 29186 4460
rect 22318 4190 22418 4210
rect 29086 4190 29186 4210
rect 2662 3650 2762 3670
rect 8086 3650 8186 3670
rect 13510 3650 13610 3670
rect 18934 3650 19034 3670
rect 25702 3650 25802 3670
rect 32470 3650 32570 3670
rect 2662 1880 2762 1900
rect 8086 1880 8186 1900
rect 13510 1880 13610 1900
rect 18934 1880 19034 1900
rect 25702 1880 25802 1900
rect 32470 1880 32570 1900
rect 2662 110 2762 130
rect 8086 110 8186 130
rect 13510 110 13610 130
rect 18934 110 19034 130
rect 25702 110 25802 130
rect 32470 110 32570 130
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
<< properties >>
string FIXED_BBOX 0 0 35232 9572
<< end >>
