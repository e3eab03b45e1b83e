# Run by Magic with the kit's sky130A.magicrc, with CELL and OUT from the environment

set cell $env(CELL)
set out [file normalize $env(OUT)]
set mag [file normalize [file join [file dirname [info script]] .. .. build mag]]
file mkdir $out
cd $out

addpath $mag
load $cell
select top cell
extract all
ext2spice format ngspice

# The primitives are characterised in DC only, so we leave the wiring
# capacitance out. Its substrate node under an ntap ring would float in DC
# and make the matrix singular.
ext2spice cthresh infinite
ext2spice subcircuit top on
ext2spice -o [file join $out $cell.spice]
quit -noprompt
