* stand-in for sg13g2_dfrbp_1: an ideal master-slave flip-flop with known clock-to-Q
* and a resistor load on VDD
.param rise_delay=200p fall_delay=150p rload=1e12
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.model gate sw vt=0 vh=0.001 ron=1 roff=1e12

bclock clock vss v = v(clk) - v(vdd) / 2
smaster d m vss clock gate
cmaster m vss 1f
emaster hold vss m vss 1
sslave hold s clock vss gate
cslave s vss 1f

eline1 in1 vss s vss 2
rline1 in1 end1 50
tline1 end1 vss out1 vss z0=50 td={rise_delay}
rterm1 out1 vss 50
eline2 in2 vss s vss 2
rline2 in2 end2 50
tline2 end2 vss out2 vss z0=50 td={fall_delay}
rterm2 out2 vss 50
bq q vss v = {rise_delay > fall_delay} ? min(v(out1), v(out2)) : max(v(out1), v(out2))
bqn q_n vss v = v(vdd) - v(q)

rload vdd vss {rload}
rin reset_b vss 1meg
.ends
