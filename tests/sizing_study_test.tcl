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

# min_supply's figure for the extracted inv_1 at ss_100C_1v60, which is drawn
# as the study's inv_c4
test bench-inv_1-ss_100C_1v60 {inv_c4 needs the drawn inv_1's 115 mV at ss_100C_1v60, within 5 mV} -body {
    set candidate [dict get $sizing::candidates inv_c4]
    lassign [sizing::supply_deck inv_c4 inv [sizing::subckt inv_c4] [list [sizing::netlist $candidate]] \
        [sizing::corner ss_100C_1v60]] lines checks
    set folder [file join $sizing::work inv_c4]
    sizing::write [file join $folder deck.sp] $lines
    sizing::run_all [list $folder]
    expr {abs([sizing::mv [sizing::levels_of $folder $checks]] - 115) <= 5}
} -result 1

cleanupTests
