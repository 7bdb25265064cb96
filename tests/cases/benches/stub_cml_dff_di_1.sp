* stand-in for cml_dff_di_1: fixed inner node voltages, so that every Vce and tail drop is known
.param qfirst=3.3 qsecond=3.0 clocked=0 qdelay=20p qrise=50p qfall=50p polarity=1 vckl=2.3 vckl_n=2.3 vload=3.3 vpass=2.45 vclock=1.63 vmea=0.5 vmeb=0.5 vsea=0.5 vseb=0.5 vstb=1.63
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
* output levels before and after 1 ns
vq fixed vss pwl(0 {qfirst} 1n {qfirst} 1.01n {qsecond})
vqn fixed_n vss pwl(0 {qsecond} 1n {qsecond} 1.01n {qfirst})

* with clocked=1, an ideal flip-flop drives Q and Q_N instead
* the master follows D while CK is low and the slave follows the master from qdelay after
* CK rises until CK falls, each with a 1 ps time constant. The output follows the slave
* through an RC of qrise while the slave is above it and of qfall while below, and
* polarity=-1 inverts it. ramp counts the time since CK rose at 1 V/ns. The latches open
* 50 mV past the clock crossing, so the slave has shut before the master opens, and the
* 1 pF nodes hold enough charge for the time-step control to see each switch.
bmaster vss master i=(tanh((v(d) - v(d_n))/10m) - v(master))*(1 - tanh((v(ck) - v(ck_n) + 50m)/10m))/2
cmaster master vss 1p
rmaster master vss 1g
bramp vss ramp i=1m*(1 + tanh((v(ck) - v(ck_n))/10m))/2 - v(ramp)*(1 - tanh((v(ck) - v(ck_n))/10m))/2
cramp ramp vss 1p
rramp ramp vss 1g
bslave vss slave i=(v(master) - v(slave))*(1 + tanh((v(ramp) - {qdelay}/1n)/0.2m))*(1 + tanh((v(ck) - v(ck_n) - 50m)/10m))/4
cslave slave vss 1p
rslave slave vss 1g
bfilter vss filtered i=(v(slave) - v(filtered))/(v(slave) > v(filtered) ? {qrise/1p} : {qfall/1p})
cfilter filtered vss 1p
bq q vss v={clocked} > 0.5 ? v(vcc) - 0.15 + 0.15*{polarity}*v(filtered) : v(fixed)
bqn q_n vss v={clocked} > 0.5 ? v(vcc) - 0.15 - 0.15*{polarity}*v(filtered) : v(fixed_n)
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck vss 1meg
rin4 ck_n vss 1meg
rin5 vbias vss 1meg
.ends
