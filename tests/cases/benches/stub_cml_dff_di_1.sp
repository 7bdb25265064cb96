* stand-in for cml_dff_di_1: fixed inner node voltages, so that every Vce and tail drop is known
.param qfirst=3.3 qsecond=3.0 vckl=2.3 vckl_n=2.3 vload=3.3 vpass=2.45 vclock=1.63 vmea=0.5 vmeb=0.5 vsea=0.5 vseb=0.5 vstb=1.63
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
vq q vss pwl(0 {qfirst} 1n {qfirst} 1.01n {qsecond})
vqn q_n vss pwl(0 {qsecond} 1n {qsecond} 1.01n {qfirst})
rin1 d vss 1meg
rin2 d_n vss 1meg
rin3 ck vss 1meg
rin4 ck_n vss 1meg
rin5 vbias vss 1meg
.ends
