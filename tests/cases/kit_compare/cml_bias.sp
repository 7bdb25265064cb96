* stand-in for cml_bias: a 1.38 V source
.subckt cml_bias IREF VBIAS VCC VSS
rref iref vss 40k
vsource vbias vss 1.38
.ends
