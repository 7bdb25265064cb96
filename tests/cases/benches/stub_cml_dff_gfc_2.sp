* stand-in for cml_dff_gfc_2: fixed inner levels, OR inputs that follow D, and a supply current set by icc
.param qhigh=3.3 qlow=3.0 polarity=1 icc=3m istep=0
.param vclockb=2.4 vfollow=2.5 vpass=2.45 vcascode=2.45 vclock=1.66 vtail=1.1 vemitter=0.525 vbase=1.9
.param vckb={vclockb} vsf_n={vfollow} vckc_n={vbase} vmva={vclock} vssb={vclock}
.param vmta={vtail} vstb={vtail} vmea={vemitter} vseb={vemitter}
.param imta=1m imtb=1m ista=1m istb=1m
.param rma=1m rma_n=1m rmb=1m rmb_n=1m rq=1m rq_n=1m rsb=1m rsb_n=1m

* a tail transistor: an ideal npn whose emitter current is set, so its collector current
* is that current to a part in 1e9. Its base sits below every collector level that the
* tests set, which keeps the collector junction off.
.subckt stub_gfc_tail c vss itail=1m
qnpn13g2 c b e stub_gfc_npn
vb b vss 0.8
itail e vss {itail}
.ends
.model stub_gfc_npn npn(is=1e-16 bf=1e9)

.subckt cml_dff_gfc_2 D D_N CK CK_N Q Q_N VCC VSS VBIAS
* supply, with a step at 0.4 ns that leaves the mean over 0.8 ns at icc
icc vcc vss pwl(0 {icc-istep} 0.399n {icc-istep} 0.401n {icc+istep})

* clock levels
vckb ckb vss {vckb}
vckb_n ckb_n vss {vclockb}
vckc ckc vss {vbase}
vckc_n ckc_n vss {vckc_n}

* master levels
vmf mf vss {vfollow}
vmf_n mf_n vss {vfollow}
vmpa mpa vss {vpass}
vmpb mpb vss {vpass}
vmka mka vss {vcascode}
vmka_n mka_n vss {vcascode}
vmkb mkb vss {vcascode}
vmkb_n mkb_n vss {vcascode}
vmva mva vss {vmva}
vmvb mvb vss {vclock}
vmsa msa vss {vclock}
vmsb msb vss {vclock}
vmta mta vss {vmta}
vmtb mtb vss {vtail}
vmea mea vss {vmea}
vmeb meb vss {vemitter}

* slave levels
vsf sf vss {vfollow}
vsf_n sf_n vss {vsf_n}
vspa spa vss {vpass}
vspb spb vss {vpass}
vska ska vss {vcascode}
vska_n ska_n vss {vcascode}
vskb skb vss {vcascode}
vskb_n skb_n vss {vcascode}
vsva sva vss {vclock}
vsvb svb vss {vclock}
vssa ssa vss {vclock}
vssb ssb vss {vssb}
vsta sta vss {vtail}
vstb stb vss {vstb}
vsea sea vss {vemitter}
vseb seb vss {vseb}

xqmta mta vss stub_gfc_tail itail={imta}
xqmtb mtb vss stub_gfc_tail itail={imtb}
xqsta sta vss stub_gfc_tail itail={ista}
xqstb stb vss stub_gfc_tail itail={istb}

* the stored value: D - D_N over its 0.3 V swing, times polarity, inverted for good once
* the upset detector below has seen a struck node dip
bdata data vss v = {polarity / 0.3} * v(d, d_n)
bstate state vss v = v(data) * tanh((0.5 - v(upset)) / 20m)

* OR inputs, each behind its own resistance: 1 mohm holds a node against a strike, and
* 100 ohm lets 500 fC pull it down by about 2 V
vmiddle middle vss {(qhigh + qlow) / 2}
ema ma_level middle state vss {(qhigh - qlow) / 2}
ema_n ma_n_level middle state vss {(qlow - qhigh) / 2}
emb mb_level middle state vss {(qhigh - qlow) / 2}
emb_n mb_n_level middle state vss {(qlow - qhigh) / 2}
eq q_level middle state vss {(qhigh - qlow) / 2}
eq_n q_n_level middle state vss {(qlow - qhigh) / 2}
esb sb_level middle state vss {(qhigh - qlow) / 2}
esb_n sb_n_level middle state vss {(qlow - qhigh) / 2}
rma ma_level ma {rma}
rma_n ma_n_level ma_n {rma_n}
rmb mb_level mb {rmb}
rmb_n mb_n_level mb_n {rmb_n}
rq q_level q {rq}
rq_n q_n_level q_n {rq_n}
rsb sb_level sb {rsb}
rsb_n sb_n_level sb_n {rsb_n}

* upset detector: a peak hold of the dip of the OR inputs that D sets high, in the latch
* that holds (the master while CK is high, CK - CK_N being 0.3 V), so a strike on a low
* input or on a transparent latch never flips the state
bdip dip vss v = (0.3 + v(ck, ck_n)) / 0.6 * ((1 + v(data)) / 2 * (v(ma_level, ma) + v(mb_level, mb))
+ + (1 - v(data)) / 2 * (v(ma_n_level, ma_n) + v(mb_n_level, mb_n)))
+ + (0.3 - v(ck, ck_n)) / 0.6 * ((1 + v(data)) / 2 * (v(q_level, q) + v(sb_level, sb))
+ + (1 - v(data)) / 2 * (v(q_n_level, q_n) + v(sb_n_level, sb_n)))
bupset vss upset i = max(v(dip) - v(upset), 0)
cupset upset vss 1p
rupset upset vss 1g

rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck vss 1meg
rin4 ck_n vss 1meg
rin5 vbias vss 1meg
.ends
