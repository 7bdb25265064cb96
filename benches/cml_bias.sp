cml_bias load regulation and breakdown bench

vcc vcc 0 {vdd}
iref vcc iref 50u
xdut iref vbias vcc 0 cml_bias
isink vbias 0 0

* one tail as the flip-flops draw it, collector two Vbe below VCC
vtail tc 0 {vdd - 1.7}
xtail tc vbias te 0 npn13G2 Nx=2
xre te 0 0 rppd w=1u l=3.6u b=0 m=1

.control
* no load, then the base current of a full copy of tails at 1.0 mA
dc isink 0 320u 320u
let itail = -i(vtail)
let shift = abs(itail[1] - itail[0]) / itail[0] * 100
echo "tail_shift_pct = $&shift"

set collectors = ( iref xdut.nr xdut.nh vcc tc )
set emitters = ( xdut.nr xdut.nre vbias xdut.nh te )
let vce = 0
let k = 1
repeat 5
  let top = vecmax(v($collectors[$&k]) - v($emitters[$&k]))
  let vce = (vce + top + abs(vce - top)) / 2
  let k = k + 1
end
echo "vce_max_v = $&vce"
.endc
.end
