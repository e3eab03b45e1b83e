* decks: twice the first deck's figure, which arrives as a parameter
.param half_mv = -1
.csparam first_mv = {half_mv}
V1 a 0 {vdd}
R1 a 0 1k
.control
op
let twice_mv = 2 * first_mv
print twice_mv
.endc
.end
