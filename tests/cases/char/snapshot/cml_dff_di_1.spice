* stand-in for cml_dff_di_1 that a snapshot can hold: CK through an RC
* low-pass of 20 ps, passed to Q as it is while D is high and turned over
* while D is low
.subckt cml_dff_di_1 D D_N CK CK_N Q Q_N VCC VSS VBIAS
rlate ck late 1k
clate late vss 20f
bq q vss v=v(d) > v(vcc)-0.15 ? v(late) : 2*v(vcc)-0.3-v(late)
bqn q_n vss v=2*v(vcc)-0.3-v(q)
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck_n vss 1meg
rbias vbias vss 1meg
rsupply vcc vss 1.32k
.ends
