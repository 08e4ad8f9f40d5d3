Deck with a garbled check
.include header.spice
.include cells.spice
r1 a 0 1k
v1 a 0 {vdd}
.control
op
let check_current = abs(i(v1)) gt 0.5m
print check_current
echo check_supply = nan
.endc
.end
