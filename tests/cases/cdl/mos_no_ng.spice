.subckt inv A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=1
.ends
