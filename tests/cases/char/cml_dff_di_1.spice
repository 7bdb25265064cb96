* stand-in for cml_dff_di_1: Q is CK 20 ps later, through a matched lossless line and an ideal buffer
.subckt cml_dff_di_1 D D_N CK CK_N Q Q_N VCC VSS VBIAS
tline ck vss late vss z0=600 td=20p
rend late vss 600
eq q vss late vss 1
bqn q_n vss v=2*v(vcc)-0.3-v(late)
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck_n vss 1meg
rbias vbias vss 1meg
rsupply vcc vss 1.32k
.ends
