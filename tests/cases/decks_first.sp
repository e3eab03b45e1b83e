* decks: a divider, whose figure the later decks receive
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 1k
.control
op
let half_mv = 1000 * v(b)
print half_mv
.endc
.end
