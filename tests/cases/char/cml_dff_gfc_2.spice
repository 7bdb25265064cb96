* stand-in for cml_dff_gfc_2: CK 20 ps later through a matched lossless line,
* passed to Q as it is while D is high and turned over while D is low
.subckt cml_dff_gfc_2 D D_N CK CK_N Q Q_N VCC VSS VBIAS
tline ck vss late vss z0=600 td=20p
rend late vss 600
bq q vss v=v(d) > v(vcc)-0.15 ? v(late) : 2*v(vcc)-0.3-v(late)
bqn q_n vss v=2*v(vcc)-0.3-v(q)
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck_n vss 1meg
rbias vbias vss 1meg
rsupply vcc vss 1.32k
.ends
