strike on one copy's input pair, with the shared data port behind 50 ohm

.param charge=1p taurise=2p taufall=20p tstrike=100p

vcc vcc 0 {vdd}
* port driven high through the source impedance
vport src 0 {vdd}
rport src d 50
vportn srcn 0 {vdd-0.3}
rportn srcn d_n 50

* one input pair per copy, as cml_and2's data pair
xq1a c1_n d t1 0 npn13G2 Nx=1
xq1b c1 d_n t1 0 npn13G2 Nx=1
xq2a c2_n d t2 0 npn13G2 Nx=1
xq2b c2 d_n t2 0 npn13G2 Nx=1
xq3a c3_n d t3 0 npn13G2 Nx=1
xq3b c3 d_n t3 0 npn13G2 Nx=1
it1 t1 0 0.5m
it2 t2 0 0.5m
it3 t3 0 0.5m
xr1a vcc c1_n 0 rppd w=1u l=2.05u b=0 m=1
xr1b vcc c1 0 rppd w=1u l=2.05u b=0 m=1
xr2a vcc c2_n 0 rppd w=1u l=2.05u b=0 m=1
xr2b vcc c2 0 rppd w=1u l=2.05u b=0 m=1
xr3a vcc c3_n 0 rppd w=1u l=2.05u b=0 m=1
xr3b vcc c3 0 rppd w=1u l=2.05u b=0 m=1

* copy 1's conducting transistor struck at its collector
vstrike c1_n hit 0
bstrike hit 0 i = time > tstrike ? charge / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0

.control
tran 0.1p 400p
let last = length(time) - 1
let end = time[last]
let end_ps = end * 1e12
echo "end_ps = $&end_ps"
meas tran injected integ i(vstrike) from=0 to=$&end
let injected_pc = injected * 1e12
echo "injected_pc = $&injected_pc"
meas tran dmin min v(d) from=90p
let drop = v(src)[0] - dmin
echo "port_drop_v = $&drop"
let diff2 = v(c2) - v(c2_n)
meas tran copy2_min min diff2 from=90p
echo "copy2_diff_min_v = $&copy2_min"
.endc
.end
