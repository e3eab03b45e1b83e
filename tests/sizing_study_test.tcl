# The sizing study against the bench, by simulation

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches study sizing.tcl]
cd $root

set sizing::work [file join build study sizing_bench]
file delete -force $sizing::work
sizing::study

# min_supply's figure for the extracted inv_1 at ss_100C_1v60, where the
# schematic sits within one 5 mV step of it
test bench-inv_1-ss_100C_1v60 {today's inv_1 needs 205 mV at ss_100C_1v60, within 5 mV} -body {
    set candidate [dict get $sizing::candidates inv_a]
    lassign [sizing::supply_deck inv_a inv [sizing::subckt inv_a] [list [sizing::netlist $candidate]] \
        [sizing::corner ss_100C_1v60]] lines checks
    set folder [file join $sizing::work inv_a]
    sizing::write [file join $folder deck.sp] $lines
    sizing::run_all [list $folder]
    expr {abs([sizing::mv [sizing::levels_of $folder $checks]] - 205) <= 5}
} -result 1

cleanupTests
