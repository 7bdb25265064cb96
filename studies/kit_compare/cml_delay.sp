cml_dff_di_1 clock-to-Q at a 1 GHz clock

* 33.3 ps ramps are 20 ps from 20 to 80 %
.param period=1n tedge=33.3p vh={vdd} vl={vdd-0.3}

vcc vcc 0 {vdd}
vdut vcc_dut 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

vck ck 0 pulse({vl} {vh} {period/2} {tedge} {tedge} {period/2-tedge} {period})
vckn ck_n 0 pulse({vh} {vl} {period/2} {tedge} {tedge} {period/2-tedge} {period})
* data toggles at every falling clock edge
vd d 0 pulse({vl} {vh} {period} {tedge} {tedge} {period-tedge} {2*period})
vdn d_n 0 pulse({vh} {vl} {period} {tedge} {tedge} {period-tedge} {2*period})

xdut d d_n ck ck_n q q_n vcc_dut 0 vbias cml_dff_di_1
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_di_1
* about 100 um of Metal2 to the next flip-flop
cwq q 0 10f
cwqn q_n 0 10f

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
