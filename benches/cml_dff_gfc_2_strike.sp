cml_dff_gfc_2 fixed-charge strike bench

.param tbit=400p tedge=15p vh={vdd} vl={vdd-0.3}
.param one=1 hold_high=1 struck=0
.param charge=500f taurise=2p taufall=20p tstrike={2*tbit+100p}

vcc vcc 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

* two rising edges load D, and the clock then stops with the struck latch holding: high for
* the master, low for the slave. Q then shows the stored value for as long as it survives.
vck ck 0 pwl(0 {vl} {tbit/2} {vl} {tbit/2+tedge} {vh} {tbit} {vh} {tbit+tedge} {vl}
+ {1.5*tbit} {vl} {1.5*tbit+tedge} {vh} {2*tbit} {vh} {2*tbit+tedge} {hold_high ? vh : vl})
bck_n ck_n 0 v={2*vdd-0.3}-v(ck)

* the stored value, held on D throughout
vd d 0 {one ? vh : vl}
vd_n d_n 0 {one ? vl : vh}

xdut d d_n ck ck_n q q_n vcc 0 vbias cml_dff_gfc_2
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_gfc_2
* 100 um of Metal2 to the next flip-flop at 0.169 fF/um, as in the main bench
cwq q 0 17f
cwqn q_n 0 17f

* one source on each OR input, from the node to VSS; only the one numbered struck fires
.param pulse1={struck == 1 ? charge : 0} pulse2={struck == 2 ? charge : 0}
.param pulse3={struck == 3 ? charge : 0} pulse4={struck == 4 ? charge : 0}
.param pulse5={struck == 5 ? charge : 0} pulse6={struck == 6 ? charge : 0}
.param pulse7={struck == 7 ? charge : 0} pulse8={struck == 8 ? charge : 0}
vstrike1 xdut.ma hit1 0
bstrike1 hit1 0 i = time > tstrike ? pulse1 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike2 xdut.ma_n hit2 0
bstrike2 hit2 0 i = time > tstrike ? pulse2 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike3 xdut.mb hit3 0
bstrike3 hit3 0 i = time > tstrike ? pulse3 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike4 xdut.mb_n hit4 0
bstrike4 hit4 0 i = time > tstrike ? pulse4 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike5 q hit5 0
bstrike5 hit5 0 i = time > tstrike ? pulse5 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike6 q_n hit6 0
bstrike6 hit6 0 i = time > tstrike ? pulse6 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike7 xdut.sb hit7 0
bstrike7 hit7 0 i = time > tstrike ? pulse7 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0
vstrike8 xdut.sb_n hit8 0
bstrike8 hit8 0 i = time > tstrike ? pulse8 / (taufall - taurise) * (exp(-(time - tstrike) / taufall) - exp(-(time - tstrike) / taurise)) : 0

* netlist lines, because reset drops the solver and saves set in the control section; the
* shunt lets KLU start, as in the main bench
.options klu rshunt=1e15
.save q q_n i(vstrike1) i(vstrike2) i(vstrike3) i(vstrike4) i(vstrike5) i(vstrike6) i(vstrike7) i(vstrike8)

.control
* ngspice takes two threads unless told, which doubles the CPU time here
set num_threads=1

* cases as node number (1 to 4 in the master, 5 to 8 in the slave) and stored value; the
* vectors live in the const plot, which every later plot can read
set nodes = ( ma ma_n mb mb_n q q_n sb sb_n )
setplot const
let upsets = 0
let judged = 0
let charge_min = 1
let charge_max = 0
let margin_min = 10
let k = 1
repeat 8
  foreach stored 1 0
    alterparam struck=$&k
    alterparam one=$stored
    if k le 4
      alterparam hold_high=1
    else
      alterparam hold_high=0
    end
    reset

    * the strike comes at 0.9 ns, 100 ps into the hold; Q is judged one period of 400 ps
    * later, and must hold the stored value before the strike
    tran 1p 1.32n
    let before = -1
    let after = -1
    let injected = -1
    let diff = v(q) - v(q_n)
    meas tran before find diff at=0.895n
    meas tran after find diff at=1.3n
    let current = i(vstrike1) + i(vstrike2) + i(vstrike3) + i(vstrike4) + i(vstrike5) + i(vstrike6) + i(vstrike7) + i(vstrike8)
    meas tran injected integ current from=0 to=1.32n
    set before_text = "$&before"
    set after_text = "$&after"
    set injected_text = "$&injected"
    setplot const
    destroy all
    let polarity = 2 * $stored - 1
    let before = $before_text * polarity
    let after = $after_text * polarity
    let injected = $injected_text
    echo "strike $nodes[$&k] holding $stored: $&injected C, Q margin $&before V before, $&after V after"

    * a case whose stored value was not there before the strike, or whose charge did not
    * arrive, is not judged
    if (before gt 0.15 and injected gt 0.99 * 500f and injected lt 1.01 * 500f)
      let judged = judged + 1
      if after lt 0
        let upsets = upsets + 1
      end
    end
    if injected lt charge_min
      let charge_min = injected
    end
    if injected gt charge_max
      let charge_max = injected
    end
    if after lt margin_min
      let margin_min = after
    end
  end
  let k = k + 1
end

if judged eq 16
  let charge_min_fc = charge_min * 1e15
  let charge_max_fc = charge_max * 1e15
  echo "strike_charge_min_fc = $&charge_min_fc"
  echo "strike_charge_max_fc = $&charge_max_fc"
  echo "strike_margin_min_v = $&margin_min"
  echo "strike_upsets = $&upsets"
else
  echo "strike_charge_min_fc = none"
  echo "strike_charge_max_fc = none"
  echo "strike_margin_min_v = none"
  echo "strike_upsets = none"
end
.endc
.end
