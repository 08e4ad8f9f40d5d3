Deck with no check
.include header.spice
.include cells.spice
r1 a 0 1k
v1 a 0 {vdd}
.control
op
.endc
.end
