# Our benches against their own sensitivities

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
source [file join $root benches chain.tcl]
source [file join $root benches min_supply_dff.tcl]
source [file join $root benches min_supply.tcl]
source [file join $root tcl characterise liberty.tcl]
cd $root
set cases [file join tests cases]

# Each 0.4 V figure of min_supply must move by less than 5 mV when gmin
# drops from 1e-15 to 1e-16 S, or the leak and not the cells sets it
set study [file join build study]
set gmin16 [scratch_config [file join $study gmin16.toml] {options = "gmin=1e-15([^"]*)"} {options = "gmin=1e-16\1"}]
set base [scratch_config [file join $study base.toml]]

# Each run once, as several cases share the base runs
array set runs {}
proc simulate {config corner} {
    if {![info exists ::runs($config,$corner)]} {
        set ::runs($config,$corner) [bench_figures $config min_supply $corner]
    }
    return $::runs($config,$corner)
}

foreach corner {tt_025C_0v40 ss_025C_0v40} {
    test gmin-$corner "min_supply at $corner moves less than 5 mV with gmin 1e-16" -body {
        set reference [simulate $base $corner]
        set lower [simulate $gmin16 $corner]
        set moved {}
        dict for {name value} $reference {
            if {![string match *_mv $name]} continue
            if {![dict exists $lower $name]} {lappend moved "$name missing"; continue}
            if {abs([dict get $lower $name] - $value) >= 5} {
                lappend moved "$name $value -> [dict get $lower $name]"
            }
        }
        list [dict size $reference] $moved
    } -match glob -result {* {}}
}

# The flip-flop's figure may move by one 5 mV step at most when a period
# takes twice as many inverter delays
set doubled_decks {}
foreach view {extracted schematic} suffix {"" _sch} {
    set deck [file join $study min_supply_dff${suffix}_200.sp]
    exec tclsh benches/min_supply_dff.tcl -view $view -delays 200 > $deck
    lappend doubled_decks $deck
}
set doubled [scratch_config [file join $study doubled.toml] \
    {benches/min_supply\.sp -nominal benches/min_supply_dff\.sp benches/min_supply_dff_sch\.sp[^"]*} [join $doubled_decks]]

proc step_moved {name base doubled} {
    foreach {which figures} [list base $base doubled $doubled] {
        if {![dict exists $figures $name]} {error "the $which run has no $name"}
    }
    set moved [expr {[dict get $doubled $name] - [dict get $base $name]}]
    if {abs($moved) > 5 + 1e-6} {
        return [format "%s %g mV at 100 delays, %g mV at 200" $name [dict get $base $name] [dict get $doubled $name]]
    }
    return {}
}

foreach corner {tt_025C_0v40 ss_025C_0v40} {
    test doubled-period-$corner "dff_1 at $corner moves by one step at most when the period doubles" -body {
        set at_100 [simulate $base $corner]
        set at_200 [simulate $doubled $corner]
        foreach name {dff_1_mv dff_1_sch_mv} {
            if {[dict exists $at_100 $name] && [dict exists $at_200 $name]} {
                puts "  $name at $corner: [dict get $at_100 $name] mV at 100 delays, [dict get $at_200 $name] mV at 200"
            }
        }
        step_moved dff_1_mv $at_100 $at_200
    } -result {}
}

test step-moved-limit {one step either way holds, just past it does not} -body {
    list [step_moved a_mv {a_mv 90} {a_mv 95}] [step_moved a_mv {a_mv 90} {a_mv 85}] \
        [step_moved a_mv {a_mv 90} {a_mv 95.5}] [step_moved a_mv {a_mv 90} {a_mv 84.5}]
} -result {{} {} {a_mv 90 mV at 100 delays, 95.5 mV at 200} {a_mv 90 mV at 100 delays, 84.5 mV at 200}}

test step-moved-missing {a run that printed no figure} -body {
    failure {step_moved a_mv {a_mv 90} {b_mv 90}}
} -result {1 {the doubled run has no a_mv}}

# The inverter delay that sets the flip-flop's period, against inv_1's
# Liberty tables at the same input slew and a load of one inv_1 input. Each
# edge is held to its own table, so a swapped edge shows as well as a factor.

proc liberty_group {group kind name} {
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && [lindex [dict get $child names] 0] eq $name} {return $child}
    }
    error "no $kind $name"
}

proc liberty_attribute {group name} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $name]} {error "[dict get $group kind] has no $name"}
    return [dict get $attributes $name]
}

# Numbers of a list of quoted, comma-separated strings
proc liberty_numbers {strings} {
    set numbers {}
    foreach text $strings {
        foreach word [split $text ,] {
            set word [string trim $word]
            if {![is_number $word]} {error "'$word' is not a number"}
            lappend numbers $word
        }
    }
    return $numbers
}

# Slews, loads and rows of a delay table of inv_1
proc inverter_table {path kind} {
    set pin [liberty_group [liberty_group [characterise::read_liberty $path] cell twindle__inv_1] pin Y]
    foreach child [dict get $pin groups] {
        if {[dict get $child kind] ne "timing"} continue
        foreach table [dict get $child groups] {
            if {[dict get $table kind] ne $kind} continue
            set slews [liberty_numbers [liberty_attribute $table index_1]]
            set loads [liberty_numbers [liberty_attribute $table index_2]]
            set rows [lmap row [liberty_attribute $table values] {liberty_numbers [list $row]}]
            if {[llength $rows] != [llength $slews]} {error "$kind has [llength $rows] rows for [llength $slews] slews"}
            foreach row $rows {
                if {[llength $row] != [llength $loads]} {error "$kind has a row of [llength $row] for [llength $loads] loads"}
            }
            return [list $slews $loads $rows]
        }
    }
    error "inv_1 has no $kind table"
}

proc inverter_load {path} {
    set pin [liberty_group [liberty_group [characterise::read_liberty $path] cell twindle__inv_1] pin A]
    return [liberty_numbers [liberty_attribute $pin capacitance]]
}

# Position of a value between two neighbours of an index, no extrapolation
proc bracket {index value} {
    for {set at 0} {$at < [llength $index] - 1} {incr at} {
        set low [lindex $index $at]
        set high [lindex $index $at+1]
        if {$value >= $low && $value <= $high} {
            return [list $at [expr {double($value - $low) / ($high - $low)}]]
        }
    }
    error "$value lies outside the index [lindex $index 0] to [lindex $index end]"
}

proc table_value {table slew load} {
    lassign $table slews loads rows
    lassign [bracket $slews $slew] row across
    lassign [bracket $loads $load] column up
    set corners {}
    foreach step {0 1} {
        set values [lindex $rows $row+$step]
        lappend corners [expr {[lindex $values $column] * (1 - $up) + [lindex $values $column+1] * $up}]
    }
    return [expr {[lindex $corners 0] * (1 - $across) + [lindex $corners 1] * $across}]
}

# Percent by which each edge of the bench's delay is off its table. Liberty
# times are in ns and the bench's in ps.
proc delay_against_liberty {figures path} {
    set load [inverter_load $path]
    set differences {}
    foreach edge {rise fall} {
        foreach name [list dff_1_inv_${edge}_ps dff_1_inv_${edge}_slew_ps] {
            if {![dict exists $figures $name]} {error "no figure $name"}
        }
        set table [inverter_table $path cell_$edge]
        set expected [table_value $table [expr {[dict get $figures dff_1_inv_${edge}_slew_ps] / 1000.0}] $load]
        lappend differences $edge [expr {100.0 * ([dict get $figures dff_1_inv_${edge}_ps] / 1000.0 - $expected) / $expected}]
    }
    return $differences
}

# The mean of the two edges, which sets the period, against the mean of the
# two tables, in percent
proc mean_against_liberty {figures path} {
    set load [inverter_load $path]
    set bench 0
    set expected 0
    foreach edge {rise fall} {
        foreach name [list dff_1_inv_${edge}_ps dff_1_inv_${edge}_slew_ps] {
            if {![dict exists $figures $name]} {error "no figure $name"}
        }
        set bench [expr {$bench + [dict get $figures dff_1_inv_${edge}_ps] / 2000.0}]
        set table [inverter_table $path cell_$edge]
        set expected [expr {$expected + [table_value $table [expr {[dict get $figures dff_1_inv_${edge}_slew_ps] / 1000.0}] $load] / 2}]
    }
    return [expr {100.0 * ($bench - $expected) / $expected}]
}

proc off_liberty {differences} {
    set off {}
    dict for {edge percent} $differences {
        if {abs($percent) > 10} {lappend off [format "%s %+.1f%%" $edge $percent]}
    }
    return $off
}

test inverter-delay-liberty "the delay that sets the period at tt_025C_0v40 is within 10% of inv_1's tables" -body {
    set percent [mean_against_liberty [simulate $base tt_025C_0v40] lib/twindle__tt_025C_0v40.lib]
    puts [format "  inv_1 delay against Liberty: mean %+.1f%%" $percent]
    off_liberty [list mean $percent]
} -result {}

test inverter-edges-liberty "each edge of that delay at tt_025C_0v40 is within 10% of its table" -body {
    set differences [delay_against_liberty [simulate $base tt_025C_0v40] lib/twindle__tt_025C_0v40.lib]
    puts [format "  inv_1 delay against Liberty: rise %+.1f%%, fall %+.1f%%" {*}[dict values $differences]]
    off_liberty $differences
} -result {}

# The small library's tables give 1200 ns rise and 600 ns fall at 200 ns and 0.002 pF
set exact {dff_1_inv_rise_ps 1.2e6 dff_1_inv_rise_slew_ps 2e5 dff_1_inv_fall_ps 6e5 dff_1_inv_fall_slew_ps 2e5}

test liberty-interpolated {a point between the indices of both tables} -body {
    set table [inverter_table [file join $cases dff_liberty_inv.lib] cell_rise]
    list [table_value $table 150 0.002] [table_value $table 400 0.005] [inverter_load [file join $cases dff_liberty_inv.lib]]
} -result {1150.0 1700.0 0.002}

test liberty-limit {delays 9.9% off hold, 10.2% off do not} -body {
    set path [file join $cases dff_liberty_inv.lib]
    set within [dict merge $exact {dff_1_inv_rise_ps 1.3188e6 dff_1_inv_fall_ps 5.406e5}]
    set past [dict merge $exact {dff_1_inv_rise_ps 1.3224e6 dff_1_inv_fall_ps 5.388e5}]
    list [off_liberty [delay_against_liberty $within $path]] [off_liberty [delay_against_liberty $past $path]]
} -result {{} {{rise +10.2%} {fall -10.2%}}}

test liberty-swapped {a rise delay reported as the fall, and a factor of two} -body {
    set path [file join $cases dff_liberty_inv.lib]
    set swapped [dict merge $exact {dff_1_inv_rise_ps 6e5 dff_1_inv_fall_ps 1.2e6}]
    set doubled [dict merge $exact {dff_1_inv_rise_ps 2.4e6}]
    list [off_liberty [delay_against_liberty $swapped $path]] [off_liberty [delay_against_liberty $doubled $path]]
} -result {{{rise -50.0%} {fall +100.0%}} {{rise +100.0%}}}

test liberty-mean {the mean 9.9% and 10.2% off, and a swapped edge, which the mean does not show} -body {
    set path [file join $cases dff_liberty_inv.lib]
    set within [dict merge $exact {dff_1_inv_rise_ps 1.3188e6 dff_1_inv_fall_ps 6.594e5}]
    set past [dict merge $exact {dff_1_inv_rise_ps 1.3224e6 dff_1_inv_fall_ps 6.612e5}]
    set swapped [dict merge $exact {dff_1_inv_rise_ps 6e5 dff_1_inv_fall_ps 1.2e6}]
    lmap figures [list $within $past $swapped] {off_liberty [list mean [mean_against_liberty $figures $path]]}
} -result {{} {{mean +10.2%}} {}}

test liberty-short-row {a table with a row one value short} -body {
    failure {delay_against_liberty $exact [file join $cases dff_liberty_short_row.lib]}
} -result {1 {cell_fall has a row of 2 for 3 loads}}

test liberty-no-table {a library without the fall table} -body {
    failure {delay_against_liberty $exact [file join $cases dff_liberty_no_fall.lib]}
} -result {1 {inv_1 has no cell_fall table}}

test liberty-missing-figure {a run that printed no slew} -body {
    failure {delay_against_liberty [dict remove $exact dff_1_inv_fall_slew_ps] [file join $cases dff_liberty_inv.lib]}
} -result {1 {no figure dff_1_inv_fall_slew_ps}}

test liberty-outside {a slew beyond the table} -body {
    failure {delay_against_liberty [dict merge $exact {dff_1_inv_rise_slew_ps 5e5}] [file join $cases dff_liberty_inv.lib]}
} -result {1 {500.0 lies outside the index 100 to 400}}

# The shift register's stimulus

test register-samples {each stage is checked once the first bit has reached it, then the last bits held} -body {
    set samples [register::samples {1 0 1 1 0 0 1 0 1} 4 10]
    list [llength $samples] [dict get $samples 2] [dict get $samples 5] [dict get $samples 10] [dict get $samples 30]
} -result {58 {1 1} {1 1 2 1 3 0 4 1} {1 1 2 0 3 1 4 0} {1 1 2 0 3 1 4 0}}

test register-clock-order {the clock's points rise in time, with a ramp of a hundredth of a period} -body {
    set times {}
    foreach {period ramp level} [register::clock {1 0 1} 2] {lappend times [expr {$period + 0.01 * $ramp}]}
    list [expr {$times eq [lsort -real $times]}] [llength [lsort -unique -real $times]] [llength $times]
} -result {1 13 13}

test register-data {the data source is inverted, and after the last bit it takes the other level} -body {
    lmap {period ramp level} [register::data {1 0 1}] {list $period $ramp $level}
} -result {{0 0 0} {1.25 0 0} {1.25 1 1} {2.25 0 1} {2.25 1 0} {3.25 0 0} {3.25 1 1}}

test edge-window-end {the timing edge has no point within a delay of its window's end} -body {
    set times [lrange [lsearch -inline -glob [register::state] "compose dff_edge_times values *"] 3 end]
    set stop [lsearch -inline -regexp [register::delay] {^let dff_stop = }]
    if {![regexp {^let dff_stop = ([0-9.]+) \* dff_guess$} $stop -> window]} {error "no window end in '$stop'"}
    list [expr {[tcl::mathfunc::max {*}$times] < $window - 1}] [tcl::mathfunc::max {*}$times]
} -result {1 20}

# The runner of min_supply's decks, on small decks of its own

proc decks_run {seed args} {
    set folder [file join $::study decks]
    file delete -force $folder
    file mkdir $folder
    set environment [list SIGNOFF_DIR=[file normalize $folder] SIGNOFF_CORNER=tt_025C_0v40 SIGNOFF_SEED=$seed \
        SIGNOFF_HEADER=[file normalize [file join $::cases decks_header.spice]] \
        SIGNOFF_NETLIST=[file normalize [file join $::cases decks_cells.spice]]]
    set status [catch {exec env {*}$environment tclsh benches/decks.tcl {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {lappend figures $name [expr {round($value)}]}
    }
    return [list $status $figures [lsearch -all -inline -glob [split $output \n] decks:*]]
}

set decks [lmap name {first second} {file join $cases decks_$name.sp}]

test decks-figures-passed {a later deck reads an earlier one's figure, and a deck of the corners runs} -body {
    decks_run "" {*}$decks -nominal [file join $cases decks_nominal.sp]
} -result {0 {half_mv 200 twice_mv 400 nominal_mv 400} {}}

test decks-sample {in a mismatch sample the decks of the corners are left out} -body {
    decks_run 3 {*}$decks -nominal [file join $cases decks_nominal.sp]
} -result {0 {half_mv 200 twice_mv 400} {{decks: decks_nominal is left out of mismatch samples}}}

test decks-broken {a deck that ngspice cannot run ends the runner with an error} -body {
    decks_run "" [file join $cases decks_broken.sp] {*}$decks
} -result {1 {} {{decks: ngspice ended run.sp with an error}}}

test decks-outside-signoff {without signoff's environment} -body {
    list [catch {exec env -u SIGNOFF_DIR tclsh benches/decks.tcl [lindex $decks 0] 2>@1} output] $output
} -match glob -result {1 {decks: SIGNOFF_DIR is not set*}}

test decks-missing {a deck that is not there} -body {
    lrange [decks_run "" [file join $cases no_such_deck.sp]] 0 1
} -result {1 {}}

# The register on the kit's cells

# A deck's circuit and control lines, without its comments and blank lines
proc deck_lines {text} {
    lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*.*)?$}
}

# Lines of the kit deck that are not the extracted deck's once its cell names,
# and the figure and vector names made from them, are the kit's. A token that
# both decks share is left alone, so stage nodes such as dff_1 stay as they are.
proc kit_differences {extracted kit names} {
    set ours [deck_lines $extracted]
    set theirs [deck_lines $kit]
    set includes [lsearch -all -inline -regexp $theirs {^\.include\M}]
    set theirs [lsearch -all -inline -not -regexp $theirs {^\.include\M}]
    if {[llength $ours] != [llength $theirs]} {
        return [list $includes "[llength $ours] lines against [llength $theirs]"]
    }
    set pattern {[A-Za-z0-9_]+|[^A-Za-z0-9_\s]+}
    set differences {}
    foreach line $ours other $theirs {
        if {$line eq $other} continue
        set tokens [regexp -all -inline $pattern $line]
        set others [regexp -all -inline $pattern $other]
        if {[llength $tokens] != [llength $others]} {
            lappend differences $other
            continue
        }
        foreach token $tokens token_other $others {
            if {$token ne $token_other && [string map $names $token] ne $token_other} {
                lappend differences $other
                break
            }
        }
    }
    return [list $includes $differences]
}

set kit_names {twindle__dff_1 sky130_fd_sc_hd__dfxtp_1 twindle__inv_1 sky130_fd_sc_hd__inv_1
    dff_1_x dfxtp_1_k dff_1 dfxtp_1 extracted kit}

test kit-deck-same-bench {the kit deck is the extracted one with the kit's cell names and the kit's netlist} -body {
    set extracted [exec tclsh benches/min_supply_dff.tcl]
    set kit [exec tclsh benches/min_supply_dff.tcl -view kit]
    list [kit_differences $extracted $kit $kit_names] [regexp -all {twindle__} [join [deck_lines $kit] \n]]
} -result {{{{.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"}} {}} 0}

test kit-deck-difference-seen {a changed period or a missed cell name is found} -body {
    set extracted [exec tclsh benches/min_supply_dff.tcl]
    set kit [exec tclsh benches/min_supply_dff.tcl -view kit]
    set slower [string map {".param clock_delays = 100" ".param clock_delays = 200"} $kit]
    set missed [regsub {(Xdff_1 \S+ \S+ \S+ \S+ \S+ \S+ \S+) sky130_fd_sc_hd__dfxtp_1} $kit {\1 twindle__dff_1}]
    list [lindex [kit_differences $extracted $slower $kit_names] 1] [regexp -all {twindle__} [join [deck_lines $missed] \n]]
} -result {{{.param clock_delays = 200}} 1}

test kit-ports {the kit's dfxtp_1 and inv_1 have our cells' ports in the same order} -body {
    set text [read_text [file join $env(PDK_ROOT) $register::kit_netlist]]
    set found {}
    foreach cell {twindle__dff_1 twindle__inv_1} {
        set kit [cell_table::kit $cell]
        if {![regexp -line "^\\.subckt $kit (.*)\$" $text -> ports]} {error "the kit's netlist has no $kit"}
        lappend found [expr {[regexp -all -inline {\S+} $ports] eq [cell_table::ports $cell]}]
    }
    set found
} -result {1 1}

test kit-view-garbled {a view the generator does not know} -body {
    list [catch {exec tclsh benches/min_supply_dff.tcl -view kits} message] [lindex [split $message \n] 0]
} -match glob -result {1 {min_supply_dff: usage:*}}

proc kit_decks_run {environment} {
    set folder [file join $::study decks]
    file delete -force $folder
    file mkdir $folder
    lappend environment SIGNOFF_DIR=[file normalize $folder] SIGNOFF_CORNER=tt_025C_0v40 SIGNOFF_SEED= \
        SIGNOFF_HEADER=[file normalize [file join $::cases decks_header.spice]] \
        SIGNOFF_NETLIST=[file normalize [file join $::cases decks_cells.spice]]
    set status [catch {exec env {*}$environment tclsh benches/decks.tcl benches/min_supply_dff_kit.sp 2>@1} output]
    return [list $status [lsearch -all -inline -glob [split $output \n] decks:*] [file exists [file join $folder run.log]]]
}

test kit-netlist-missing {a kit folder without the kit's netlist ends the run before ngspice} -body {
    set empty [file normalize [file join $study no_kit]]
    file mkdir $empty
    kit_decks_run [list PDK_ROOT=$empty]
} -match glob -result {1 {{decks: benches/min_supply_dff_kit.sp includes */sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, which is not there}} 0}

test kit-pdk-root-unset {a deck that names $PDK_ROOT without it set} -body {
    kit_decks_run [list -u PDK_ROOT]
} -result {1 {{decks: benches/min_supply_dff_kit.sp names $PDK_ROOT, which is not set}} 0}

# The study's runner, on printed lines of its own

source [file join $root benches study min_supply_dff.tcl]

test study-figure {the kit's figure read from a signoff sim line} -body {
    study::read_figure "min_supply tt_025C_1v80: dfxtp_1_mv=155, dfxtp_1_inv_rise_ps=30.9" kit tt_025C_1v80
} -result 155

test study-figure-missing {a line without the view's figure} -body {
    failure {study::read_figure "min_supply tt_025C_1v80: dff_1_mv=95" kit tt_025C_1v80}
} -result {1 {min_supply_dff: no dfxtp_1_mv at tt_025C_1v80 (printed: dff_1_mv)}}

test study-figure-garbled {a figure that does not parse} -body {
    failure {study::read_figure "min_supply tt_025C_1v80: dfxtp_1_mv=1.5.5" kit tt_025C_1v80}
} -match glob -result {1 {*does not parse*}}

test study-no-line {a run that printed no line for its corner} -body {
    failure {study::read_figure "decks: ngspice ended run.sp with an error" kit tt_025C_1v80}
} -match glob -result {1 {*no single line*}}

test study-corners {the corners of the locked limits, and a file without any} -body {
    list [study::corners signoff/twindle.limits.toml] [failure {study::corners tests/cases/no_cells.toml}]
} -result {{tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v40 ss_025C_0v40} {1 {min_supply_dff: tests/cases/no_cells.toml names no corner}}}

test study-stale-deck {a committed deck that its generator would not write} -body {
    failure {study::check_deck kit benches/min_supply_dff.sp}
} -result {1 {min_supply_dff: benches/min_supply_dff.sp is not what tclsh benches/min_supply_dff.tcl -view kit writes}}

# min_supply's figures of a cell with TU and TD, from its own lines on
# nodes that hold above made-up supplies, one for each setting and view.
# Settings and limits are in the order of select_settings.
proc adjustable_supply_run {name extracted schematic} {
    lassign [staircase Vsup vdd [supply_levels]] source seconds
    set lines [list "* min_supply's lines for a cell with TU and TD" ".param vdd = 0.4" $source]
    set checks {}
    foreach view {x s} limits [list $extracted $schematic] {
        foreach setting [dict keys [select_settings]] limit $limits {
            set node ${name}_${setting}_$view
            lappend lines "B$node $node 0 V = v(vdd) > $limit ? v(vdd) : 0.85 * v(vdd)" "R$node $node 0 1meg"
            lappend checks $node
        }
    }
    lappend lines ".control" "tran 1 $seconds" "linearize"
    foreach node $checks {
        lappend lines {*}[lowest_lines $node [holds [list $node 1]] vdd]
    }
    lappend lines {*}[min_supply::adjustable_figure_lines $name] ".endc" ".end"
    set deck [file join $::study adjustable_supply.sp]
    write_lines $deck $lines
    set output [ngspice_output $deck]
    return [list [dict map {name value} [printed_figures $output] {format %.1f $value}] \
        [regexp -all -inline -line {^chain \w+ never held.*$} $output]]
}

test adjustable-supply-rising {the highest setting, last in the extraction and first in the schematic} -body {
    adjustable_supply_run adj_1 {0.0825 0.1025 0.1225 0.1525} {0.1425 0.1125 0.0925 0.0725}
} -result {{adj_1_mv 155.0 adj_1_vs_schematic_mv 10.0} {}}

test adjustable-supply-falling {the highest setting, first in the extraction and last in the schematic} -body {
    adjustable_supply_run adj_1 {0.1525 0.1225 0.1025 0.0825} {0.0725 0.0925 0.1125 0.1725}
} -result {{adj_1_mv 155.0 adj_1_vs_schematic_mv -20.0} {}}

test adjustable-supply-never {a setting that fails at the corner's supply leaves out both figures} -body {
    adjustable_supply_run adj_1 {0.0825 0.1025 0.1225 0.45} {0.0725 0.0925 0.1125 0.1725}
} -result {{} {{chain adj_1_tu1_td1_x never held, not even at the corner's supply}}}

# The bench's cells are the cell table's benched kinds
test bench-cells {min_supply's cell list in signoff/twindle.toml} -body {
    if {![regexp {name = "min_supply"\ncommand = "[^"]*"\ncell = \[([^\]]*)\]} [read_text signoff/twindle.toml] -> listed]} {
        error "signoff/twindle.toml has no cell list for min_supply"
    }
    set listed [lmap item [split $listed ,] {string trim $item " \""}]
    list [lsort $listed] [expr {[lsort $listed] eq [lsort [cell_table::names logic schmitt tie flop]]}]
} -match glob -result {* 1}

# hysteresis places each Schmitt cell with an inv_1 load
test bench-cells-hysteresis {hysteresis's cell list in signoff/twindle.toml} -body {
    if {![regexp {name = "hysteresis"\ncommand = "[^"]*"\ncell = \[([^\]]*)\]} [read_text signoff/twindle.toml] -> listed]} {
        error "signoff/twindle.toml has no cell list for hysteresis"
    }
    set listed [lmap item [split $listed ,] {string trim $item " \""}]
    list [lsort $listed] [expr {[lsort $listed] eq [lsort [concat [cell_table::names schmitt] twindle__inv_1]]}]
} -match glob -result {* 1}

# The generators' instance lines

test instance-order {ports come out in the cell's own order} -body {
    instance x1 twindle__nand2_1 {A B VGND VNB VPB VPWR Y} [dict merge [supplies] {A a B vdd Y y}]
} -result {Xx1 a vdd 0 0 vdd vdd y twindle__nand2_1}

test instance-missing {a port with no net} -body {
    list [catch {instance x1 twindle__inv_1 {A VGND VNB VPB VPWR Y} [supplies]} message] $message
} -match glob -result {1 {*port A has no net*}}

test chain-levels {an inverting chain alternates from a low input} -body {
    lassign [chain c twindle__inv_1 {A VGND VNB VPB VPWR Y} Y {} 0 0 1 3] lines checks
    list [llength $lines] $checks [holds {c_1 1 c_2 0}]
} -result {3 {c_1 1 c_2 0 c_3 1} {(v(c_1) ge 0.9 * v(vdd)) * (v(c_2) le 0.1 * v(vdd))}}

test run-log-read {printed figures read back, measure lines passed over} -body {
    run_log_figures tests/cases/run_log_figures.txt
} -result {inv_1_supply_vs_kit_mv -4.000000000e+01 nor2_1_supply_vs_kit_mv -6.500000000e+01}

test run-log-nan {a printed nan} -body {
    list [catch {run_log_figures tests/cases/run_log_nan.txt} message] $message
} -match glob -result {1 {*is not a number*}}

test run-log-empty {a log with no figure} -body {
    list [catch {run_log_figures tests/cases/run_log_empty.txt} message] $message
} -match glob -result {1 {*has no figure*}}

test run-log-missing {a log that is not there} -body {
    list [catch {run_log_figures tests/cases/no_such_run.log} message] $message
} -match glob -result {1 {*cannot read*}}

test sim-line-garbled {a figure that does not parse} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=85, buf_1_mv=eighty" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-nan {a figure that reads nan} -body {
    list [catch {sim_figures "min_supply tt: inv_1_mv=nan" min_supply tt} message] $message
} -match glob -result {1 {*does not parse*}}

test sim-line-missing {no line for the corner} -body {
    list [catch {sim_figures "min_supply ss: inv_1_mv=85" min_supply tt} message] $message
} -match glob -result {1 {*no single line*}}

test sim-line-parsed {two figures read back in order} -body {
    sim_figures "row x\nmin_supply tt: inv_1_mv=85, inv_1_vs_schematic_mv=-5\n" min_supply tt
} -result {inv_1_mv 85 inv_1_vs_schematic_mv -5}

cleanupTests
