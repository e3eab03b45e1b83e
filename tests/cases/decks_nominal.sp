* decks: a figure of the corners alone
V1 a 0 {vdd}
R1 a 0 1k
.control
op
let nominal_mv = 1000 * v(a)
print nominal_mv
.endc
.end
