cml_dff_di_1 PRBS7 rate bench

.param tbit=100p tedge=15p vh={vdd} vl={vdd-0.3} clock_start=0

vcc vcc 0 {vdd}
iref vcc iref 50u
xbias iref vbias vcc 0 cml_bias
* base current of a full copy of tails at 1.0 mA
isink vbias 0 320u

* the search sets clock_start=0.14, so the clock pair starts 10 mV short of level and
* parts by the first edge. With the pair exactly level KLU finds no operating point on
* the rc netlist at ss; the default solver does, and gives the same rate.
vck ck ck_start pulse({vl} {vh} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
vck_start ck_start 0 pwl(0 {clock_start} {tbit/2} 0)
vckn ck_n ckn_start pulse({vh} {vl} {tbit/2} {tedge} {tedge} {tbit/2-tedge} {tbit})
vckn_start ckn_start 0 pwl(0 {-clock_start} {tbit/2} 0)

* 4 ones and then zeros for the swing, as in the main bench, replaced in the search
vd d 0 pwl(0 {vh} {4*tbit} {vh} {4*tbit+tedge} {vl})
bd_n d_n 0 v={2*vdd-0.3}-v(d)

xdut d d_n ck ck_n q q_n vcc 0 vbias cml_dff_di_1
xnext q q_n ck ck_n q2 q2_n vcc 0 vbias cml_dff_di_1
* 100 um of Metal2 to the next flip-flop at 0.169 fF/um, the kit's OpenROAD fit (LAYERS_RC
* in libs.tech/librelane/config.tcl). The kit's Magic extraction rules give only 0.073 fF/um
* for a lone minimum-width wire.
cwq q 0 17f
cwqn q_n 0 17f

* netlist lines, because reset drops the solver and saves set in the control section; the
* shunt lets KLU start on the rc netlist, as in the main bench
.options klu rshunt=1e15
.save vcc q q_n

.control
* ngspice takes two threads unless told, which doubles the CPU time here
set num_threads=1

* swing from the main bench's pattern, step and sample times, as the eye threshold
tran 1p 0.8n
meas tran qhigh find v(q) at=0.39n
meas tran qlow find v(q) at=0.79n
let swing = qhigh - qlow
if (swing lt 0)
  let swing = -swing
end
echo "swing_v = $&swing"

* the search keeps its vectors in the const plot, which every later plot can read
* an eye is open from half the differential swing, which is swing_v
let supply = v(vcc)[0]
set needed = "$&swing"
set supply = "$&supply"
setplot const
let needed = $needed
let low_level = $supply - 0.3
destroy all

* an output that never moves would show an open eye at every rate, so the search runs
* only on a swing
let searching = 0
if needed gt 0
  let searching = 1
else
  set why = "no swing"
end

* prbs7 (x^7 + x^6 + 1) from all ones, 136 bits
let bits = vector(136) * 0
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = 1
let s5 = 1
let s6 = 1
let s7 = 1
let n = 0
repeat 136
  let bits[n] = s7
  let fresh = abs(s6 - s7)
  let s7 = s6
  let s6 = s5
  let s5 = s4
  let s4 = s3
  let s3 = s2
  let s2 = s1
  let s1 = fresh
  let n = n + 1
end

* pwl of D with points at the transitions only, as bit counts, offsets and levels
* a 20 ps edge centred on the falling clock keeps the pwl corners 2.5 ps off the pulse
* corners, because corners that nearly coincide cost tiny steps and alter keeps only six
* digits of each time
let pwl_bits = vector(544) * 0
let pwl_offsets = vector(544) * 0
let pwl_ones = vector(544) * 0
let pwl_ones[1] = bits[0]
let points = 2
let n = 1
repeat 135
  if bits[n] ne bits[n - 1]
    let pwl_bits[points] = n
    let pwl_offsets[points] = -2.5p
    let pwl_ones[points + 1] = bits[n - 1]
    let pwl_bits[points + 2] = n
    let pwl_offsets[points + 2] = 17.5p
    let pwl_ones[points + 3] = bits[n]
    let points = points + 4
  end
  let n = n + 1
end
let pwl_bits = pwl_bits[0, points - 1]
let pwl_offsets = pwl_offsets[0, points - 1]
let pwl_ones = pwl_ones[0, points - 1]
let pwl_levels = (vector(points) - 2 * floor(vector(points) / 2)) * low_level

* rate search in Gb/s on the 0.25 Gb/s grid between 4 and 20, never run at either end
* 0 is printed when even 4.25 Gb/s is closed, and 19.75 when every rate below 20 is open.
* Each received bit is sampled at 16 phases over the clock period after the crossing of
* its launching edge (7.5 ps into the rise, where the saved grid starts). Bits 8 to 134,
* one whole PRBS7 period, are judged against the PRBS one clock late, so wrong data gives
* a negative eye. A run that stops short, loses its output or gives no eye leaves
* rate_gbps without a number.
* rates are kept as grid steps above 4 Gb/s, so 0 stands for 4 and 64 for 20
let open_step = 0
let closed_step = 64
let eyes = vector(65) * 0
let phases = 16

* the search starts from the last result at each corner's supply: 14.5 Gb/s at tt
* (3.3 V) and 12.25 at ss (3.135 V), both from signoff run at b2e9754 on the rc
* netlist. A guess that is open with the step above it closed needs two runs.
* A miss widens the bracket toward the result in doubling steps and a bisection finishes
* it, so the result is the full bisection's whenever the eye falls with the rate. Any
* other supply gets the full bisection between 4 and 20.
let guess = 0
if abs($supply - 3.3) lt 1m
  let guess = 42
end
if abs($supply - 3.135) lt 1m
  let guess = 33
end
if guess gt 0
  let next = guess
  let widen = 1
else
  let next = 32
  let widen = 0
end
if searching eq 0
  let next = 0
end

* each pass runs one rate, then picks the next one, and 0 ends the search
let runs = 0
alterparam clock_start=0.14
repeat 20
  if next eq 0
    break
  end
  let rate = 4 + next / 4
  let bit_time = 1e-9 / rate
  let pwl_d = pwl_bits * bit_time + pwl_offsets + pwl_levels + pwl_ones * 0.3
  let time_step = bit_time / phases
  let max_step = bit_time / 8
  let stop_time = 136 * bit_time
  alterparam tbit=$&bit_time
  reset
  alter @vd[pwl] = pwl_d
  tran $&time_step $&stop_time 7.5p $&max_step
  let runs = runs + 1
  * linearize fills the whole span even after an aborted run, so the run's own last
  * time point tells whether it reached the end; it is kept as text, because the
  * linearized plot can't see the run's vectors
  let last_time = time[length(time) - 1]
  set last_text = "$&last_time"
  linearize v(q) v(q_n)
  let diff = v(q) - v(q_n)
  let complete = 0
  if length(diff) ge 135 * phases + phases / 2 + 1
    if $last_text ge stop_time * 0.999
      let complete = 1
    end
  end
  if complete eq 0
    if $?why eq 0
      set why = "a run stopped short or lost its output"
    end
  end
  let lowest_one = unitvec(phases) * 10
  let highest_zero = unitvec(phases) * -10
  let n = 8
  repeat 127
    let first = n * phases + phases / 2 + 1
    let samples = diff[first, first + phases - 1]
    if bits[n] > 0.5
      let lowest_one = (lowest_one + samples - abs(lowest_one - samples)) / 2
    else
      let highest_zero = (highest_zero + samples + abs(highest_zero - samples)) / 2
    end
    let n = n + 1
  end
  let eye = vecmax(lowest_one - highest_zero)
  set eye_text = "$&eye"
  setplot const
  destroy all
  let eye = $eye_text
  let eyes[next] = eye
  echo "eye at $&rate Gb/s: $&eye V"

  * open: widen further up, or end a widening down
  let decided = 0
  let reached = next
  if eye ge needed
    let open_step = reached
    let decided = 1
    if widen lt 0
      let widen = 0
    end
    if widen gt 0
      let next = open_step + widen
      let widen = 2 * widen
      if next ge closed_step
        let widen = 0
      end
    end
  end

  * closed: a closed guess turns the widening down, and a closed step up ends it
  if eye lt needed
    let closed_step = reached
    let decided = 1
    if widen gt 1
      let widen = 0
    end
    if widen eq 1
      let widen = -1
    end
    if widen lt 0
      let next = closed_step + widen
      let widen = 2 * widen
      if next le open_step
        let widen = 0
      end
    end
  end

  if widen eq 0
    if closed_step - open_step gt 1
      let next = floor((open_step + closed_step) / 2)
    else
      let next = 0
    end
  end
  if decided eq 0
    if $?why eq 0
      set why = "a run gave no eye"
    end
  end
  if $?why
    let next = 0
  end
end
echo "search runs: $&runs"
if next gt 0
  if $?why eq 0
    set why = "the search did not settle in 20 runs"
  end
end

if $?why
  echo "rate_gbps = none, $why"
  echo "rate_eye_v = none"
else
  let rate_found = 0
  let eye_found = eyes[1]
  if open_step gt 0
    let rate_found = 4 + open_step / 4
    let eye_found = eyes[open_step]
  end
  echo "rate_gbps = $&rate_found"
  echo "rate_eye_v = $&eye_found"
end
.endc
.end
