clock swing of a CML stage with a clock-tree load

.param rload=600 cload=100f itail=0.5m
.param vh={vdd} vl={vdd-0.3} period=PERIOD tedge=15p

vcc vcc 0 {vdd}
vin in 0 pulse({vl} {vh} 0 {tedge} {tedge} {period/2-tedge} {period})
vinn in_n 0 pulse({vh} {vl} 0 {tedge} {tedge} {period/2-tedge} {period})

xq1 out_n in tail 0 npn13G2 Nx=1
xq2 out in_n tail 0 npn13G2 Nx=1
itail tail 0 {itail}
xr1 vcc out 0 rppd w=1u l=2.05u b=0 m=1
xr2 vcc out_n 0 rppd w=1u l=2.05u b=0 m=1
* four buffer inputs and 300 um of wire on each side
cl1 out 0 {cload}
cl2 out_n 0 {cload}

.control
tran 0.5p STOP
meas tran high max v(out) from=FROM
meas tran low min v(out) from=FROM
let swing = high - low
echo "swing_v = $&swing"
.endc
.end
