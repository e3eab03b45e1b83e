* decks: an instance of a subcircuit that no file defines
V1 a 0 {vdd}
X1 a 0 no_such_cell
.control
op
.endc
.end
