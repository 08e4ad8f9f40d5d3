Deck written for signoff
r1 a 0 1k
v1 a 0 {vdd}
.control
op
let check_current = abs(i(v1)) gt 0.5m
echo "check_current = $&check_current"
.endc
.end
