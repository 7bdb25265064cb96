missing node
v1 a 0 {vdd}
r1 a 0 1k
.control
op
let half = v(nothere)
echo "tap_v = $&half"
.endc
.end
