cml_dff_gfc_2 swing, tail current, breakdown and power bench

.param tbit=100p tedge=15p vh={vdd} vl={vdd-0.3}

vcc vcc 0 {vdd}
* the flip-flop under test has a supply of its own, for its power
vcc_dut vcc_dut 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

vck ck 0 pulse({vl} {vh} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
vckn ck_n 0 pulse({vh} {vl} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})

* 4 ones, then zeros
vd d 0 pwl(0 {vh} {4*tbit} {vh} {4*tbit+tedge} {vl})
bd_n d_n 0 v={2*vdd-0.3}-v(d)

xdut d d_n ck ck_n q q_n vcc_dut 0 vbias cml_dff_gfc_2
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_gfc_2
* 100 um of Metal2 to the next flip-flop at 0.169 fF/um, the kit's OpenROAD fit (LAYERS_RC
* in libs.tech/librelane/config.tcl). The kit's Magic extraction rules give only 0.073 fF/um
* for a lone minimum-width wire.
cwq q 0 17f
cwqn q_n 0 17f

* KLU finds no operating point at tt, 25 C and 3.465 V on the rc netlist of cml_dff_di_1 (a
* singular matrix inside an rppd); a 1e15 ohm shunt on each node, a thousandth of gmin, lets
* it start
.options klu rshunt=1e15

.control
* ngspice takes two threads unless told, which doubles the CPU time here
set num_threads=1

* every transistor, collector and emitter in the same order
set collectors = ( vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut xdut.ma_n xdut.ma xdut.mpa xdut.ma_n xdut.ma xdut.mka_n xdut.mka xdut.mva xdut.msa xdut.mta xdut.mb_n xdut.mb xdut.mpb xdut.mb_n xdut.mb xdut.mkb_n xdut.mkb xdut.mvb xdut.msb xdut.mtb vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut vcc_dut q_n q xdut.spa q_n q xdut.ska_n xdut.ska xdut.sva xdut.ssa xdut.sta xdut.sb_n xdut.sb xdut.spb xdut.sb_n xdut.sb xdut.skb_n xdut.skb xdut.svb xdut.ssb xdut.stb vcc_dut vcc_dut vcc_dut vcc_dut )
set emitters = ( xdut.ckb xdut.ckb_n xdut.ma xdut.ma_n xdut.mb xdut.mb_n xdut.mpa xdut.mpa xdut.mva xdut.mka_n xdut.mka xdut.msa xdut.msa xdut.mta xdut.mta xdut.mea xdut.mpb xdut.mpb xdut.mvb xdut.mkb_n xdut.mkb xdut.msb xdut.msb xdut.mtb xdut.mtb xdut.meb xdut.mf xdut.mf xdut.mf_n xdut.mf_n q q_n xdut.sb xdut.sb_n xdut.spa xdut.spa xdut.sva xdut.ska_n xdut.ska xdut.ssa xdut.ssa xdut.sta xdut.sta xdut.sea xdut.spb xdut.spb xdut.svb xdut.skb_n xdut.skb xdut.ssb xdut.ssb xdut.stb xdut.stb xdut.seb xdut.sf xdut.sf xdut.sf_n xdut.sf_n )

* clock pairs, base and collector in the same order
set clock_bases = ( xdut.ckc_n xdut.ckc xdut.ckc_n xdut.ckc xdut.ckc xdut.ckc_n xdut.ckc xdut.ckc_n )
set clock_collectors = ( xdut.mva xdut.msa xdut.mvb xdut.msb xdut.sva xdut.ssa xdut.svb xdut.ssb )

* tails: collector, emitter and collector current
set tail_collectors = ( xdut.mta xdut.mtb xdut.sta xdut.stb )
set tail_emitters = ( xdut.mea xdut.meb xdut.sea xdut.seb )
set tail_currents = ( @q.xdut.xqmta.qnpn13g2[ic] @q.xdut.xqmtb.qnpn13g2[ic] @q.xdut.xqsta.qnpn13g2[ic] @q.xdut.xqstb.qnpn13g2[ic] )

save q q_n vcc_dut i(vcc_dut) $collectors $emitters $clock_bases $tail_currents
tran 1p 0.8n

* swing after four equal bits, sampled at the end of each run of them. Q must follow D, so a
* wrong output gives a negative swing.
let qhigh = -1
let qlow = -1
meas tran qhigh find v(q) at=0.39n
meas tran qlow find v(q) at=0.79n
if (qhigh gt 0 and qlow gt 0)
  let swing = qhigh - qlow
  echo "swing_v = $&swing"
else
  echo "swing_v = none"
end

* tails, settled in both states: the collector current that each tail sinks, and its
* emitter's height above VSS across the resistor and its wiring. A sample that meas
* can't take leaves its marker, and the figures then print as none.
let imin = 1
let imax = 0
let vmin = 1e3
let samples = 0
foreach tail $tail_currents
  let itail_vector = 0
  let itail_vector = $tail
  foreach at 0.39n 0.79n
    let itail = -1
    if (length(itail_vector) gt 1)
      meas tran itail find itail_vector at=$at
    end
    if (itail gt 0)
      let samples = samples + 1
    end
    if (itail lt imin)
      let imin = itail
    end
    if (itail gt imax)
      let imax = itail
    end
  end
end
foreach node $tail_emitters
  foreach at 0.39n 0.79n
    let vtail = -1
    meas tran vtail find v($node) at=$at
    if (vtail gt 0)
      let samples = samples + 1
    end
    if (vtail lt vmin)
      let vmin = vtail
    end
  end
end
if (samples eq 16)
  let tail_min = imin * 1000
  let tail_max = imax * 1000
  echo "tail_min_ma = $&tail_min"
  echo "tail_max_ma = $&tail_max"
  echo "vre_min_v = $&vmin"
else
  echo "tail_min_ma = none"
  echo "tail_max_ma = none"
  echo "vre_min_v = none"
end

* a node that is missing leaves its vector one point long, and the figure then prints as none
let vce = 0
let found = 0
let k = 1
repeat 58
  let upper = 0
  let lower = 0
  let upper = v($collectors[$&k])
  let lower = v($emitters[$&k])
  if (length(upper) gt 1 and length(lower) gt 1)
    let found = found + 1
    let top = vecmax(upper - lower)
    let vce = (vce + top + abs(vce - top)) / 2
  end
  let k = k + 1
end
if (found eq 58)
  echo "vce_max_v = $&vce"
else
  echo "vce_max_v = none"
end

let vbc = -1
let found = 0
let k = 1
repeat 8
  let upper = 0
  let lower = 0
  let upper = v($clock_bases[$&k])
  let lower = v($clock_collectors[$&k])
  if (length(upper) gt 1 and length(lower) gt 1)
    let found = found + 1
    let top = vecmax(upper - lower)
    let vbc = (vbc + top + abs(vbc - top)) / 2
  end
  let k = k + 1
end
if (found eq 8)
  echo "vbc_clock_max_v = $&vbc"
else
  echo "vbc_clock_max_v = none"
end

let tail_vce = 1e3
let found = 0
let k = 1
repeat 4
  let upper = 0
  let lower = 0
  let upper = v($tail_collectors[$&k])
  let lower = v($tail_emitters[$&k])
  if (length(upper) gt 1 and length(lower) gt 1)
    let found = found + 1
    let bottom = vecmin(upper - lower)
    let tail_vce = (tail_vce + bottom - abs(tail_vce - bottom)) / 2
  end
  let k = k + 1
end
if (found eq 4)
  echo "tail_vce_min_v = $&tail_vce"
else
  echo "tail_vce_min_v = none"
end

* the flip-flop's own supply current over the whole pattern
let power = -1
let supply_current = 0
let supply_current = i(vcc_dut)
if (length(supply_current) gt 1)
  meas tran supply_mean avg supply_current from=0 to=0.8n
  let power = -supply_mean * v(vcc_dut)[0] * 1000
end
if (power gt 0)
  echo "power_mw = $&power"
else
  echo "power_mw = none"
end
.endc
.end
