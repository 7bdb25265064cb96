cml_dff_di_1 swing, tail current and breakdown bench

.param tbit=100p tedge=15p vh={vdd} vl={vdd-0.3}

vcc vcc 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

vck ck 0 pulse({vl} {vh} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
vckn ck_n 0 pulse({vh} {vl} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})

* 4 ones, then zeros
vd d 0 pwl(0 {vh} {4*tbit} {vh} {4*tbit+tedge} {vl})
bd_n d_n 0 v={2*vdd-0.3}-v(d)

xdut d d_n ck ck_n q q_n vcc 0 vbias cml_dff_di_1
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_di_1
* 100 um of Metal2 to the next flip-flop at 0.169 fF/um, the kit's OpenROAD fit (LAYERS_RC
* in libs.tech/librelane/config.tcl). The kit's Magic extraction rules give only 0.073 fF/um
* for a lone minimum-width wire.
cwq q 0 17f
cwqn q_n 0 17f

* KLU finds no operating point at tt, 25 C and 3.465 V on the rc netlist (a singular
* matrix inside an rppd); a 1e15 ohm shunt on each node, a thousandth of gmin, lets it
* start and leaves every printed figure as the default solver gives it
.options klu rshunt=1e15

.control
* ngspice takes two threads unless told, which doubles the CPU time here
set num_threads=1

* every transistor, collector and emitter in the same order
set collectors = ( vcc vcc xdut.ma_n xdut.ma xdut.mb_n xdut.mb xdut.mb xdut.mb_n xdut.ma xdut.ma_n xdut.mpa xdut.msa xdut.mpb xdut.msb xdut.mta xdut.mtb q_n q xdut.sb_n xdut.sb xdut.sb xdut.sb_n q q_n xdut.spa xdut.ssa xdut.spb xdut.ssb xdut.sta xdut.stb )
set emitters = ( xdut.ckl xdut.ckl_n xdut.mpa xdut.mpa xdut.mpb xdut.mpb xdut.msa xdut.msa xdut.msb xdut.msb xdut.mta xdut.mta xdut.mtb xdut.mtb xdut.mea xdut.meb xdut.spa xdut.spa xdut.spb xdut.spb xdut.ssa xdut.ssa xdut.ssb xdut.ssb xdut.sta xdut.sta xdut.stb xdut.stb xdut.sea xdut.seb )

* the peak Vce comes at a clock edge in the first 0.2 ns and needs the 1 ps step. The run
* stops just after the last sample.
save $collectors $emitters @q.xdut.xqm13.qnpn13g2[ic] @q.xdut.xqm14.qnpn13g2[ic] @q.xdut.xqs13.qnpn13g2[ic] @q.xdut.xqs14.qnpn13g2[ic]
tran 1p 0.8n

* swing after four equal bits, sampled at the end of each run of them
meas tran qhigh find v(q) at=0.39n
meas tran qlow find v(q) at=0.79n
let swing = qhigh - qlow
if (swing lt 0)
  let swing = -swing
end
echo "swing_v = $&swing"

* tails, settled in both states: the collector current that each tail sinks, and its
* emitter's height above VSS across the resistor and its wiring. A sample that meas
* can't take leaves its marker, and the figures then print as none.
let itail_m13 = @q.xdut.xqm13.qnpn13g2[ic]
let itail_m14 = @q.xdut.xqm14.qnpn13g2[ic]
let itail_s13 = @q.xdut.xqs13.qnpn13g2[ic]
let itail_s14 = @q.xdut.xqs14.qnpn13g2[ic]
let imin = 1
let imax = 0
let vmin = 1e3
let samples = 0
foreach tail itail_m13 itail_m14 itail_s13 itail_s14
  foreach at 0.39n 0.79n
    let itail = -1
    meas tran itail find $tail at=$at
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
foreach node xdut.mea xdut.meb xdut.sea xdut.seb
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

let vce = 0
let k = 1
repeat 30
  let top = vecmax(v($collectors[$&k]) - v($emitters[$&k]))
  let vce = (vce + top + abs(vce - top)) / 2
  let k = k + 1
end
echo "vce_max_v = $&vce"
.endc
.end
