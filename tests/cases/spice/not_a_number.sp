figure that a failed measure leaves as nan
v1 a 0 {vdd}
r1 a 0 1k
.control
op
echo "tap_v = nan"
.endc
.end
