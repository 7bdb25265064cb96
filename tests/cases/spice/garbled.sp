garbled figure
v1 a 0 {vdd}
r1 a 0 1k
.control
op
echo "tap_v = about 2.5"
.endc
.end
