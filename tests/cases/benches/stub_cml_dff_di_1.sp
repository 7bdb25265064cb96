* stand-in for cml_dff_di_1: fixed inner node voltages, so that every Vce and tail drop is known
.param qfirst=3.3 qsecond=3.0 clocked=0 qdelay=20p qrise=50p qfall=50p polarity=1 vckl=2.3 vckl_n=2.3 vload=3.3 vpass=2.45 vclock=1.63 vmea=0.5 vmeb=0.5 vsea=0.5 vseb=0.5 vstb=1.63
.param iqm13=0.5m iqm14=0.5m iqs13=0.5m iqs14=0.5m
.param abort_at=1

* a tail transistor: an ideal npn whose emitter current is set, so its collector current
* is that current to a part in 1e9
.subckt stub_tail c vss itail=0.5m
qnpn13g2 c b e stub_npn
vb b vss 2
itail e vss {itail}
.ends
.model stub_npn npn(is=1e-16 bf=1e9)
.subckt cml_dff_di_1 D D_N CK CK_N Q Q_N VCC VSS VBIAS
vckl ckl vss {vckl}
vckl_n ckl_n vss {vckl_n}
vma ma vss {vload}
vma_n ma_n vss {vload}
vmb mb vss {vload}
vmb_n mb_n vss {vload}
vsb sb vss {vload}
vsb_n sb_n vss {vload}
vmpa mpa vss {vpass}
vmpb mpb vss {vpass}
vmsa msa vss {vpass}
vmsb msb vss {vpass}
vspa spa vss {vpass}
vspb spb vss {vpass}
vssa ssa vss {vpass}
vssb ssb vss {vpass}
vmta mta vss {vclock}
vmtb mtb vss {vclock}
vsta sta vss {vclock}
vstb stb vss {vstb}
vmea mea vss {vmea}
vmeb meb vss {vmeb}
vsea sea vss {vsea}
vseb seb vss {vseb}
xqm13 mta vss stub_tail itail={iqm13}
xqm14 mtb vss stub_tail itail={iqm14}
xqs13 sta vss stub_tail itail={iqs13}
xqs14 stb vss stub_tail itail={iqs14}
* output levels before and after 0.5 ns, or the ideal flip-flop's middle level
vq q_level vss pwl(0 {clocked*(vdd - 0.15) + (1 - clocked)*qfirst} 0.5n {clocked*(vdd - 0.15) + (1 - clocked)*qfirst} 0.51n {clocked*(vdd - 0.15) + (1 - clocked)*qsecond})
vqn qn_level vss pwl(0 {clocked*(vdd - 0.15) + (1 - clocked)*qsecond} 0.5n {clocked*(vdd - 0.15) + (1 - clocked)*qsecond} 0.51n {clocked*(vdd - 0.15) + (1 - clocked)*qfirst})

* with clocked=1, an ideal flip-flop drives Q and Q_N instead
* a digital flip-flop takes the sign of D - D_N as the sign of CK - CK_N rises, and its
* output steps between -1 and 1 V over 1 ps, qdelay after the clock. The output follows
* that step through an RC of qrise while the step is above it and of qfall while below,
* and polarity=-1 inverts it. The digital parts cost far less time per run than
* behavioural latches would.
eclock clock vss ck ck_n 1
edata data vss d d_n 1
asample [data clock] [data_bit clock_bit] sampler
.model sampler adc_bridge(in_low=-1m in_high=1m rise_delay=0.1f fall_delay=0.1f)
aflop data_bit clock_bit NULL NULL slave_bit NULL flop
.model flop d_dff(clk_delay={qdelay} rise_delay=0.1f fall_delay=0.1f)
adrive [slave_bit] [slave] driver
.model driver dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
bfilter vss filtered i=(v(slave) - v(filtered))/(v(slave) > v(filtered) ? {qrise/1p} : {qfall/1p})
cfilter filtered vss 1p
eq q q_level filtered vss {0.15*polarity*clocked}
eqn q_n qn_level filtered vss {-0.15*polarity*clocked}
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck vss 1meg
rin4 ck_n vss 1meg
rin5 vbias vss 1meg
* abort_at stops every transient there, as a model that fails mid-run does
babort nabort vss v=time > abort_at ? sqrt(-1) : 0
rabort nabort vss 1
.ends
