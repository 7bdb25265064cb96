* stand-in for cml_dff_di_1: an ideal master-slave flip-flop with known clock-to-Q,
* branch currents set by current sources into the kit's resistors, and a known load
.param rise_delay=40p fall_delay=20p swing=0.3 iextra=0 rload=1e12
.subckt cml_dff_di_1 D D_N CK CK_N Q Q_N VCC VSS VBIAS
.model gate sw vt=0 vh=0.001 ron=1 roff=1e12

* master follows D while CK is low, slave follows the master while CK is high
smaster d m ck_n ck gate
cmaster m vss 1f
emaster hold vss m vss 1
sslave hold s ck ck_n gate
cslave s vss 1f

* two matched delay lines; the later of their edges makes the slower one
eline1 in1 vss s vss 2
rline1 in1 end1 50
tline1 end1 vss out1 vss z0=50 td={rise_delay}
rterm1 out1 vss 50
eline2 in2 vss s vss 2
rline2 in2 end2 50
tline2 end2 vss out2 vss z0=50 td={fall_delay}
rterm2 out2 vss 50
bpick pick vss v = {rise_delay > fall_delay} ? min(v(out1), v(out2)) : max(v(out1), v(out2))

* Q scaled to the given swing below VCC
bq q vss v = v(vcc) - swing + (v(pick) - v(vcc) + 0.3) * swing / 0.3
bqn q_n vss v = 2 * v(vcc) - swing - v(q)

* four 0.5 mA tails and two 0.2 mA followers, all from VCC
imea vcc mea 0.5m
xmea mea vss vss rppd w=1u l=3.6u b=0 m=1
imeb vcc meb 0.5m
xmeb meb vss vss rppd w=1u l=3.6u b=0 m=1
isea vcc sea 0.5m
xsea sea vss vss rppd w=1u l=3.6u b=0 m=1
iseb vcc seb 0.5m
xseb seb vss vss rppd w=1u l=3.6u b=0 m=1
ickl vcc ckl 0.2m
xckl ckl vss vss rppd w=0.5u l=22u b=0 m=1
ickl_n vcc ckl_n 0.2m
xckl_n ckl_n vss vss rppd w=0.5u l=22u b=0 m=1

iextra vcc vss {iextra}
rload vcc vss {rload}
rin1 d_n vss 1meg
rin2 vbias vss 1meg
.ends
