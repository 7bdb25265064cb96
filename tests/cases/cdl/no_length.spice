.subckt t A B VSS
XR1 A B VSS rppd w=1u m=1 b=0
.ends
