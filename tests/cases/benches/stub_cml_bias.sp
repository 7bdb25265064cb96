* stand-in for cml_bias: a 1.38 V source behind a resistance set by rout
.param rout=1m
.subckt cml_bias IREF VBIAS VCC VSS
rref iref vss 40k
vsource open vss 1.38
rsource open vbias {rout}
vnr nr vss 1.38
vnre nre vss 0.5
vnh nh vss 2.4
.ends
