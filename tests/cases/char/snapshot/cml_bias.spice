* stand-in for cml_bias: a fixed rail
.subckt cml_bias IREF VBIAS VCC VSS
rref iref vss 40k
vrail vbias vss 1.3
.ends
