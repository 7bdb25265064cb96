sg13g2_dfrbp_1 clock-to-Q at a 1 GHz clock

* 33.3 ps ramps are 20 ps from 20 to 80 %
.param vkit=1.2 period=1n tedge=33.3p

vdd vdd 0 {vkit}
vdut vdd_dut 0 {vkit}
vrst reset_b 0 pwl(0 0 100p 0 {100p+tedge} {vkit})

vck ck 0 pulse(0 {vkit} {period/2} {tedge} {tedge} {period/2-tedge} {period})
* data toggles at every falling clock edge
vd d 0 pulse(0 {vkit} {period} {tedge} {tedge} {period-tedge} {2*period})

xdut q q_n ck d reset_b vdd_dut 0 sg13g2_dfrbp_1
xnext q2 q2_n ck q reset_b vdd 0 sg13g2_dfrbp_1
cwq q 0 10f

.control
* ngspice runs OSDI devices on two threads unless told otherwise
set num_threads=1
tran 0.5p 5.6n

* settled levels before each edge
meas tran qlow find v(q) at=3.4n
meas tran qhigh find v(q) at=4.4n
meas tran qlast find v(q) at=5.4n
let step_rise = qhigh - qlow
let step_fall = qhigh - qlast
echo "step_rise_v = $&step_rise"
echo "step_fall_v = $&step_fall"

meas tran ckhigh max v(ck)
meas tran cklow min v(ck)
let ckmid = (ckhigh + cklow) / 2
let risemid = (qlow + qhigh) / 2
let fallmid = (qhigh + qlast) / 2

* Q rises at the edge near 3.5 ns and falls at the one near 4.5 ns
meas tran ckrise when v(ck)=$&ckmid rise=1 td=3.4n
meas tran qrise when v(q)=$&risemid rise=1 td=3.4n
meas tran ckfall when v(ck)=$&ckmid rise=1 td=4.4n
meas tran qfall when v(q)=$&fallmid fall=1 td=4.4n
let rise = (qrise - ckrise) * 1e12
let fall = (qfall - ckfall) * 1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
.endc
.end
