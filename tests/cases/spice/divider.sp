divider
v1 a 0 {vdd}
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
echo "tap_v = $&half"
.endc
.end
