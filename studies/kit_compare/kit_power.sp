sg13g2_dfrbp_1 supply power at a given clock or with the clock held

* hold delays the clock and data past the end of the run
.param vkit=1.2 period=PERIOD hold=HOLD tedge=33.3p

vdd vdd 0 {vkit}
vdut vdd_dut 0 {vkit}
* reset first, so that a held flip-flop stores a known 0
vrst reset_b 0 pwl(0 0 100p 0 {100p+tedge} {vkit})

vck ck 0 pulse(0 {vkit} {hold+period/2} {tedge} {tedge} {period/2-tedge} {period})
vd d 0 pulse(0 {vkit} {hold+period} {tedge} {tedge} {period-tedge} {2*period})

xdut q q_n ck d reset_b vdd_dut 0 sg13g2_dfrbp_1
xnext q2 q2_n ck q reset_b vdd 0 sg13g2_dfrbp_1
cwq q 0 10f

.control
* ngspice runs OSDI devices on two threads unless told otherwise
set num_threads=1
* Trapezoidal steps ring by tens of nW on the supply, which buries the
* leakage of about 0.5 nW; gear integration settles to the dc current.
option method=gear
tran STEP STOP

let supply = -v(vdd_dut) * i(vdut)
meas tran power avg supply from=FROM to=STOP
echo "power_w = $&power"
meas tran qtop max v(q) from=FROM to=STOP
meas tran qbottom min v(q) from=FROM to=STOP
let swing = qtop - qbottom
echo "q_swing_v = $&swing"
.endc
.end
