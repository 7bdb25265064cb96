cml_dff_di_1 supply power at a 10 GHz clock or with the clock held

* hold delays the clock and data past the end of the run
.param period=100p hold=HOLD tedge=33.3p vh={vdd} vl={vdd-0.3}

vcc vcc 0 {vdd}
vdut vcc_dut 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

vck ck 0 pulse({vl} {vh} {hold+period/2} {tedge} {tedge} {period/2-tedge} {period})
vckn ck_n 0 pulse({vh} {vl} {hold+period/2} {tedge} {tedge} {period/2-tedge} {period})
vd d 0 pulse({vl} {vh} {hold+period} {tedge} {tedge} {period-tedge} {2*period})
vdn d_n 0 pulse({vh} {vl} {hold+period} {tedge} {tedge} {period-tedge} {2*period})

xdut d d_n ck ck_n q q_n vcc_dut 0 vbias cml_dff_di_1
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_di_1
* about 100 um of Metal2 to the next flip-flop
cwq q 0 10f
cwqn q_n 0 10f

* resistor copies near their own drops, to read tail and follower currents
vre re 0 0.5
xre re 0 0 rppd w=1u l=3.6u b=0 m=1
vrf rf 0 {vdd-1}
xrf rf 0 0 rppd w=0.5u l=22u b=0 m=1

.control
* ngspice runs OSDI devices on two threads unless told otherwise
set num_threads=1
tran 0.5p 2n

* ten clock periods after 1 ns of settling
let supply = -v(vcc_dut) * i(vdut)
meas tran power avg supply from=1n to=2n
let power_mw = power * 1e3
echo "power_mw = $&power_mw"
meas tran vcc_v avg v(vcc_dut) from=1n to=2n
echo "vcc_v = $&vcc_v"
meas tran qtop max v(q) from=1n to=2n
meas tran qbottom min v(q) from=1n to=2n
let swing = qtop - qbottom
echo "q_swing_v = $&swing"

let rtail = 0.5 / (-i(vre)[0])
let rfollower = v(rf)[0] / (-i(vrf)[0])
meas tran mea avg v(xdut.mea) from=1n to=2n
meas tran meb avg v(xdut.meb) from=1n to=2n
meas tran sea avg v(xdut.sea) from=1n to=2n
meas tran seb avg v(xdut.seb) from=1n to=2n
meas tran ckl avg v(xdut.ckl) from=1n to=2n
meas tran ckl_n avg v(xdut.ckl_n) from=1n to=2n
let tail_mea = mea / rtail * 1e3
let tail_meb = meb / rtail * 1e3
let tail_sea = sea / rtail * 1e3
let tail_seb = seb / rtail * 1e3
let follower_ckl = ckl / rfollower * 1e3
let follower_ckl_n = ckl_n / rfollower * 1e3
echo "tail_mea_ma = $&tail_mea"
echo "tail_meb_ma = $&tail_meb"
echo "tail_sea_ma = $&tail_sea"
echo "tail_seb_ma = $&tail_seb"
echo "follower_ckl_ma = $&follower_ckl"
echo "follower_ckl_n_ma = $&follower_ckl_n"
.endc
.end
