# Usage: tclsh benches/study/sizing.tcl ?-only GLOB? ?-samples N? ?-jobs N? ?-skip PART ...?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches chain.tcl]

namespace eval sizing {
    variable stages 4
    variable share 0.1
    variable end_column 0.265
    variable shared_column 0.28
    variable xschem_column 0.29
    variable island_gap 0.27
    variable site 0.46
    variable loads 4
    variable samples 30
    variable jobs 4
    variable work build/study/sizing
    variable kit_netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable models {
        n  sky130_fd_pr__nfet_01v8
        p  sky130_fd_pr__pfet_01v8
        ph sky130_fd_pr__pfet_01v8_hvt
    }
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v40 ss_025C_0v40}
    variable mismatch_corner tt_025C_0v40
    variable speed_corners {tt_025C_1v80 tt_025C_0v40}
    variable candidates {}
}

# Corners

# The name carries process, temperature and supply (ff_n40C_1v95)
proc sizing::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$} $name -> process minus degrees volts hundredths]} {
        error "sizing: corner '$name' does not parse"
    }
    set temp [expr {($minus eq "n" ? -1 : 1) * [scan $degrees %d]}]
    return [dict create name $name process $process temp $temp vdd $volts.$hundredths]
}

# The files of one section of the kit's combined library. ngspice reads the
# section's own includes in a fraction of a second and '.lib FILE tt' in
# about 9 s, so we include the files. Mismatch switches on MC_MM_SWITCH.
proc sizing::kit_models {process mismatch} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    set switched 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\.lib\s+(\S+)$} $line -> section] && $section eq $process} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp {^\.endl\M} $line]} {
            if {$mismatch && !$switched} {error "sizing: section $process of $library has no MC_MM_SWITCH"}
            if {[llength [lsearch -all -glob $lines .include*]] == 0} {
                error "sizing: section $process of $library includes nothing"
            }
            return $lines
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include \"[file join [file dirname $library] $path]\""
        }
        if {[regexp {^\.param\s+MC_MM_SWITCH\s*=} $line]} {
            set line ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]"
            incr switched
        }
        if {$line ne "" && [string index $line 0] ne "*"} {lappend lines $line}
    }
    error "sizing: $library has no whole section $process"
}

# Candidates

# A candidate gives each device role a model, gate net, width and length,
# and its diffusion islands. An island lists columns and gates in turn, from
# one end column to the other (VGND M1 nx M2 Y). A role named twice is two
# fingers.
proc sizing::candidate {name cell family pullup note roles islands {junctions columns}} {
    variable candidates
    dict set candidates $name [dict create name $name cell $cell family $family pullup $pullup \
        note $note roles $roles islands $islands junctions $junctions]
}

proc sizing::ports {cell} {
    switch -- $cell {
        inv - schmittinv {return {A VGND VNB VPB VPWR Y}}
        nand2 - nor2 {return {A B VGND VNB VPB VPWR Y}}
        schmittinvadj {return {A TU TD VGND VNB VPB VPWR Y}}
        schmittbufadj {return {A TU TD VGND VNB VPB VPWR X}}
    }
    error "sizing: no cell kind '$cell'"
}

# Other inputs at the level that lets A through
proc sizing::side_inputs {cell} {
    switch -- $cell {
        nand2 {return {B 1}}
        nor2 {return {B 0}}
    }
    return {}
}

proc sizing::subckt {name} {
    return sizing_$name
}

# Junction area and perimeter of one side of a gate
proc sizing::junction {kind width} {
    variable end_column
    variable shared_column
    variable xschem_column
    switch -- $kind {
        end {return [list [expr {$width * $end_column}] [expr {2 * ($width + $end_column)}]]}
        shared {return [list [expr {$width * $shared_column / 2}] [expr {$width + $shared_column}]]}
        xschem {return [list [expr {$width * $xschem_column}] [expr {2 * ($width + $xschem_column)}]]}
    }
    error "sizing: no junction kind '$kind'"
}

proc sizing::devices {candidate} {
    variable models
    set roles [dict get $candidate roles]
    set counts {}
    foreach island [dict get $candidate islands] {
        foreach {- role} [lrange $island 0 end-1] {dict incr counts $role}
    }
    set lines {}
    set fingers {}
    foreach island [dict get $candidate islands] {
        if {[llength $island] < 3 || [llength $island] % 2 == 0} {
            error "sizing: [dict get $candidate name]: island '$island' is not columns and gates in turn"
        }
        set last [expr {[llength $island] - 1}]
        for {set index 1} {$index < $last} {incr index 2} {
            set role [lindex $island $index]
            if {![dict exists $roles $role]} {error "sizing: [dict get $candidate name]: no role $role"}
            lassign [dict get $roles $role] type gate width length
            if {![dict exists $models $type]} {error "sizing: no device type '$type'"}
            set source [lindex $island [expr {$index - 1}]]
            set drain [lindex $island [expr {$index + 1}]]
            set bulk [expr {$type eq "n" ? "VNB" : "VPB"}]
            set kinds {}
            foreach column [list [expr {$index + 1}] [expr {$index - 1}]] {
                if {[dict get $candidate junctions] eq "xschem"} {
                    lappend kinds xschem
                } else {
                    lappend kinds [expr {$column == 0 || $column == $last ? "end" : "shared"}]
                }
            }
            lassign [junction [lindex $kinds 0] $width] ad pd
            lassign [junction [lindex $kinds 1] $width] as ps
            set instance X$role
            if {[dict get $counts $role] > 1} {
                dict incr fingers $role
                append instance _[dict get $fingers $role]
            }
            lappend lines [format "%s %s %s %s %s %s L=%g W=%g nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g sa=0 sb=0 sd=0 mult=1 m=1" \
                $instance $drain $gate $source $bulk [dict get $models $type] $length $width \
                $ad $as $pd $ps [expr {0.29 / $width}] [expr {0.29 / $width}]]
        }
    }
    return $lines
}

proc sizing::netlist {candidate} {
    set name [dict get $candidate name]
    return [list ".subckt [subckt $name] [ports [dict get $candidate cell]]" {*}[devices $candidate] ".ends"]
}

# A row's length is its islands, each with two end columns, its gates, its
# shared columns and one gap to the next, and the cell takes the whole sites
# over the longer row. This gives today's inv_1, nand2_1, nor2_1,
# schmittinv_1 and schmittbuf_1 their 3, 3, 3, 6 and 8 sites.
proc sizing::sites {candidate} {
    variable end_column
    variable shared_column
    variable island_gap
    variable site
    set rows {n 0 p 0}
    foreach island [dict get $candidate islands] {
        set gates [lmap {- role} [lrange $island 0 end-1] {set role}]
        set type [string index [lindex [dict get $candidate roles [lindex $gates 0]] 0] 0]
        set length [expr {2 * $end_column + ([llength $gates] - 1) * $shared_column + $island_gap}]
        foreach role $gates {
            set length [expr {$length + [lindex [dict get $candidate roles $role] 3]}]
        }
        dict set rows $type [expr {[dict get $rows $type] + $length}]
    }
    set longest [tcl::mathfunc::max {*}[dict values $rows]]
    return [expr {int(ceil($longest / $site - 1e-6))}]
}

proc sizing::family_inverter {candidate} {
    variable candidates
    set family [dict get $candidate family]
    if {![dict exists $candidates $family]} {error "sizing: [dict get $candidate name] has no inverter $family"}
    return [dict get $candidates $family]
}

# Decks

proc sizing::header {title corner mismatch seed netlists} {
    set lines [list "* $title" "* Generated by tclsh benches/study/sizing.tcl; do not edit"]
    lappend lines {*}[kit_models [dict get $corner process] $mismatch]
    set options "gmin=1e-15 abstol=1e-15"
    if {$seed ne ""} {append options " seed=$seed"}
    lappend lines ".option $options" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach netlist $netlists {lappend lines {*}$netlist}
    return $lines
}

proc sizing::cell_nets {candidate input output {power vdd}} {
    set nets [dict merge [supplies $power] [list A $input Y $output]]
    foreach {pin level} [side_inputs [dict get $candidate cell]] {
        dict set nets $pin [expr {$level ? $power : 0}]
    }
    return $nets
}

# Chains of four down the bench's staircase, written out at every level's end
proc sizing::supply_deck {name cell subckt netlists corner {seed ""}} {
    variable stages
    set lines [header "sizing: lowest supply of $name at [dict get $corner name]" $corner \
        [expr {$seed ne ""}] $seed $netlists]
    lassign [staircase Vsup vdd [supply_levels]] source seconds
    lappend lines $source
    set others {}
    foreach {pin level} [side_inputs $cell] {dict set others $pin [expr {$level ? "vdd" : "0"}]}
    set checks {}
    foreach input {low high} start {0 vdd} {
        lassign [chain $input $subckt [ports $cell] Y $others $start \
            [expr {$input eq "high"}] 1 $stages] more stage_checks
        lappend lines {*}$more
        lappend checks {*}$stage_checks
    }
    set probes [list v(vdd)]
    foreach {node -} $checks {lappend probes v($node)}
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran 1 $seconds" "linearize" "wrdata levels.txt [join $probes]" "echo done" ".endc" ".end"
    return [list $lines $checks]
}

# Input up to the supply and back at 0.5 mV/s, a point every 0.5 mV, one
# family inverter as load
proc sizing::hysteresis_deck {candidate corner {seed ""}} {
    set rate 0.0005
    set name [dict get $candidate name]
    set inverter [family_inverter $candidate]
    set vdd [dict get $corner vdd]
    set turn [expr {$vdd / $rate}]
    set netlists [list [netlist $candidate]]
    if {[dict get $inverter name] ne $name} {lappend netlists [netlist $inverter]}
    set lines [header "sizing: hysteresis of $name at [dict get $corner name]" $corner \
        [expr {$seed ne ""}] $seed $netlists]
    lappend lines "Vsup vdd 0 {vdd}" "Vin in 0 PWL(0 0 $turn {vdd} [expr {2 * $turn}] 0)"
    lappend lines [instance dut [subckt $name] [ports schmittinv] [cell_nets $candidate in out]]
    lappend lines [instance load [subckt [dict get $inverter name]] [ports inv] [cell_nets $inverter out load]]
    set half [expr {$vdd / 2}]
    lappend lines ".control" "tran 1 [expr {2 * $turn}] 0 1" \
        "meas tran vtp find v(in) when v(out) = $half fall=1 to=$turn" \
        "meas tran vtm find v(in) when v(out) = $half rise=1 td=$turn" \
        "let out_vtp = vtp" "let out_vtm = vtm" "print out_vtp out_vtm" ".endc" ".end"
    return $lines
}

# Every input level, each cell on its own source that also feeds VPB, at
# the low and the high supply
proc sizing::leakage_deck {name cell subckt netlists supplies} {
    set inputs [expr {$cell in {nand2 nor2} ? {A B} : {A}}]
    set lines [header "sizing: standby current of $name" [corner tt_025C_1v80] 0 "" $netlists]
    set probes {}
    foreach supply $supplies {
        set tag [string map {. v} $supply]
        for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
            set node ${tag}_$code
            set nets [dict merge [supplies p_$node] [list Y y_$node]]
            foreach pin $inputs bit [lrange [split [format %04b $code] ""] end-[expr {[llength $inputs] - 1}] end] {
                dict set nets $pin [expr {$bit ? "p_$node" : "0"}]
            }
            lappend lines "V$node p_$node 0 $supply" [instance $node $subckt [ports $cell] $nets]
            lappend probes leak_$node "-i(V$node)"
        }
    }
    lappend lines ".control" "op"
    foreach {probe expression} $probes {lappend lines "let $probe = $expression"}
    lappend lines "print [join [dict keys $probes]]" ".endc" ".end"
    return $lines
}

# Delay and supply charge of a cell driven by a family inverter and loaded
# by four, the kit_compare arrangement
proc sizing::speed_deck {name cell subckt driver netlists corner} {
    variable loads
    set lines [header "sizing: delay and energy of $name at [dict get $corner name]" $corner 0 "" $netlists]
    set period [expr {[dict get $corner vdd] < 1 ? 8e-3 : 40e-9}]
    lappend lines "Vsup vdd 0 {vdd}" "Vdut p 0 {vdd}" \
        "Vin in 0 pulse(0 {vdd} [expr {$period / 8}] [expr {$period / 100}] [expr {$period / 100}] [expr {$period / 2}] $period)"
    lappend lines [instance drive $driver [ports inv] [dict create A in Y a VGND 0 VNB 0 VPB vdd VPWR vdd]]
    set nets [dict merge [supplies p] [list A a Y y]]
    foreach {pin level} [side_inputs $cell] {dict set nets $pin [expr {$level ? "p" : "0"}]}
    lappend lines [instance dut $subckt [ports $cell] $nets]
    for {set load 1} {$load <= $loads} {incr load} {
        lappend lines [instance load$load $driver [ports inv] [dict create A y Y z$load VGND 0 VNB 0 VPB vdd VPWR vdd]]
    }
    set half [expr {[dict get $corner vdd] / 2}]
    lappend lines ".control" "tran [expr {2.2 * $period / 8800}] [expr {2.2 * $period}]" \
        "meas tran rise trig v(a) val=$half fall=2 targ v(y) val=$half rise=2" \
        "meas tran fall trig v(a) val=$half rise=2 targ v(y) val=$half fall=2" \
        "meas tran charge integ i(Vdut) from=$period to=[expr {2 * $period}]" \
        "let out_rise = rise" "let out_fall = fall" "let out_charge = charge" \
        "print out_rise out_fall out_charge" ".endc" ".end"
    return $lines
}

proc sizing::kit_subckts {cells} {
    global env
    variable kit_netlist
    set path [file join $env(PDK_ROOT) $kit_netlist]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach cell $cells {
        set inside 0
        foreach line [split $text \n] {
            if {[regexp "^\\.subckt sky130_fd_sc_hd__$cell\\s" $line]} {set inside 1}
            if {$inside} {lappend lines $line}
            if {$inside && [regexp {^\.ends} $line]} break
        }
        if {!$inside} {error "sizing: $path has no sky130_fd_sc_hd__$cell"}
    }
    return [list $lines]
}

# Readers

proc sizing::is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Scalars printed as NAME = VALUE, every one of them
proc sizing::printed {text names} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![is_number $value]} {error "sizing: $name = '$value' is not a number"}
        if {[dict exists $values $name]} {error "sizing: $name is printed twice"}
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {error "sizing: the run printed no $name"}
    }
    return $values
}

# A wrdata table with one scale column and a header of vector names
proc sizing::table {text names} {
    set rows [split [string trim $text] \n]
    set header [lrange [regexp -all -inline {\S+} [lindex $rows 0]] 1 end]
    if {$header ne $names} {error "sizing: table columns '$header', expected '$names'"}
    set table {}
    foreach row [lrange $rows 1 end] {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != [llength $names] + 1} {error "sizing: table row does not parse: $row"}
        foreach field $fields {
            if {![is_number $field]} {error "sizing: table value '$field' is not a number"}
        }
        lappend table [lrange $fields 1 end]
    }
    if {[llength $table] == 0} {error "sizing: the table has no rows"}
    return $table
}

# Rules

# Worst stage of one level, as a share of the supply
proc sizing::worst_share {supply voltages levels} {
    set worst 0
    foreach voltage $voltages level $levels {
        set off [expr {($level ? $supply - $voltage : $voltage) / $supply}]
        if {$off > $worst} {set worst $off}
    }
    return $worst
}

# The bench's rule: the lowest level above the highest one that fails. A
# chain that never fails gets the lowest level, and one that fails at the
# top 5 mV above it.
proc sizing::lowest_supply {table levels} {
    variable share
    set failing {}
    set supplies {}
    foreach row $table {
        set supply [lindex $row 0]
        lappend supplies $supply
        if {[worst_share $supply [lrange $row 1 end] $levels] > $share} {
            if {$failing eq "" || $supply > $failing} {set failing $supply}
        }
    }
    if {$failing eq ""} {return [tcl::mathfunc::min {*}$supplies]}
    set above [lmap supply $supplies {expr {$supply > $failing ? $supply : [continue]}}]
    if {[llength $above] == 0} {return [expr {[tcl::mathfunc::max {*}$supplies] + 0.005}]}
    return [tcl::mathfunc::min {*}$above]
}

proc sizing::spread {values} {
    if {[llength $values] == 0} {error "sizing: no values to spread"}
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    }
    return [list [lindex $sorted 0] $median [lindex $sorted end]]
}

# Runs

proc sizing::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Every deck runs in its own folder on one thread, at most jobs at a time.
# ngbehavior=hsa is what signoff runs the benches with, and at ff_n40C_1v95
# it moves today's inv_1 by 10 mV, so we take it too.
proc sizing::run_all {folders} {
    variable jobs
    variable running 0
    variable pending $folders
    variable logs
    array set logs {}
    set ::env(OMP_NUM_THREADS) 1
    while {[llength $pending] || $running} {
        while {$running < $jobs && [llength $pending]} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            write [file join $folder .spiceinit] {"set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa"}
            set channel [open |[list sh -c {cd "$0" && exec ngspice -b deck.sp > run.log 2>&1} $folder] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sizing::finished $channel $folder]
            incr running
        }
        vwait sizing::running
    }
}

proc sizing::finished {channel folder} {
    variable running
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
}

proc sizing::log_of {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {error "sizing: $folder has no run.log"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing::levels_of {folder checks} {
    set path [file join $folder levels.txt]
    if {![file exists $path]} {error "sizing: $folder wrote no levels.txt: [string range [log_of $folder] end-400 end]"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names [list v(vdd)]
    set levels {}
    foreach {node level} $checks {
        lappend names v($node)
        lappend levels $level
    }
    return [lowest_supply [table $text $names] $levels]
}

proc sizing::mv {volts} {
    return [expr {round(1000 * $volts)}]
}

# The study

# Today's cells, as the schematics give them
proc sizing::today {} {
    candidate inv_a inv inv_a hvt "today" {
        N {n A 0.42 0.15} P {ph A 0.55 0.15}
    } {{VGND N Y} {VPWR P Y}} xschem
    candidate nand2_a nand2 inv_a hvt "today" {
        NA {n A 0.42 0.15} NB {n B 0.42 0.15} PA {ph A 0.55 0.15} PB {ph B 0.55 0.15}
    } {{VGND NB m NA Y} {VPWR PA Y PB VPWR}}
    candidate nor2_a nor2 inv_a hvt "today" {
        NA {n A 0.42 0.15} NB {n B 0.42 0.15} PA {ph A 0.55 0.15} PB {ph B 0.55 0.15}
    } {{VGND NA Y NB VGND} {VPWR PA m PB Y}}
    schmitt schmittinv_a inv_a ph 0.15 0.55 {} "today"
}

# The Schmitt inverter: the input stacks, the feedback pair on the mid
# nodes, and larger lower-stack (N1) and feedback (N3) nfets on request
proc sizing::schmitt {name family pullup length pwidth larger note} {
    set roles [dict create \
        N1 [list n A 0.42 $length] N2 [list n A 0.42 $length] N3 [list n Y 0.42 $length] \
        P1 [list $pullup A $pwidth $length] P2 [list $pullup A $pwidth $length] P3 [list $pullup Y $pwidth $length]]
    set stack {VGND N1 nx N2 Y}
    set feedback {VPWR N3 nx}
    set pfeedback {VGND P3 px}
    switch -- [lindex $larger 0] {
        "" {}
        length {
            dict set roles N1 [list n A 0.42 [lindex $larger 1]]
            dict set roles N3 [list n Y 0.42 [lindex $larger 1]]
        }
        fingers {
            set stack {nx N1 VGND N1 nx N2 Y}
            set feedback {VPWR N3 nx N3 VPWR}
        }
        nfeedback {
            set feedback {VPWR N3 nx N3 VPWR}
        }
        feedback {
            set feedback {VPWR N3 nx N3 VPWR}
            set pfeedback {VGND P3 px P3 VGND}
        }
        default {error "sizing: no enlargement '$larger'"}
    }
    candidate $name schmittinv $family [expr {$pullup eq "ph" ? "hvt" : "svt"}] $note $roles \
        [list $stack $feedback {VPWR P1 px P2 Y} $pfeedback]
}

# An inverter, nand2 and nor2 of one sizing, with n fingers of at most 0.42
# um and p fingers of at most 0.555 um
proc sizing::logic {suffix pullup nlength plength note args} {
    set options [dict merge {-nwidth 0.42 -pwidth 0.55 -nfingers 1 -pfingers 1 -cells {inv nand2 nor2} -family ""} $args]
    dict with options {}
    set type [expr {$pullup eq "ph" ? "hvt" : "svt"}]
    set family [expr {${-family} eq "" ? "inv_$suffix" : ${-family}}]
    set n [list n A ${-nwidth} $nlength]
    set p [list $pullup A ${-pwidth} $plength]
    set nisland [expr {${-nfingers} == 2 ? {Y N VGND N Y} : {VGND N Y}}]
    set pisland [expr {${-pfingers} == 2 ? {Y P VPWR P Y} : {VPWR P Y}}]
    if {"inv" in ${-cells}} {
        candidate inv_$suffix inv $family $type $note [list N $n P $p] [list $nisland $pisland]
    }
    foreach cell {nand2 nor2} {
        if {$cell ni ${-cells}} continue
        set roles [list NA [list n A ${-nwidth} $nlength] NB [list n B ${-nwidth} $nlength] \
            PA [list $pullup A ${-pwidth} $plength] PB [list $pullup B ${-pwidth} $plength]]
        set islands [expr {$cell eq "nand2" ? {{VGND NB m NA Y} {VPWR PA Y PB VPWR}}
                                             : {{VGND NA Y NB VGND} {VPWR PA m PB Y}}}]
        candidate ${cell}_$suffix $cell $family $type $note $roles $islands
    }
}

proc sizing::study {} {
    today
    logic b ph 0.25 0.25 "hvt, L 0.25"
    logic bp ph 0.15 0.25 "hvt, p L 0.25"
    logic b2 ph 0.15 0.15 "hvt, two p fingers" -pfingers 2 -cells inv
    logic b3 ph 0.15 0.15 "hvt, two n fingers" -nfingers 2 -cells inv
    logic b4 ph 0.15 0.15 "hvt, p W 0.42" -pwidth 0.42
    logic c p 0.25 0.25 "svt, L 0.25"
    logic c15 p 0.15 0.15 "svt, L 0.15"
    logic cp p 0.15 0.25 "svt, p L 0.25"
    logic c4 p 0.25 0.25 "svt, L 0.25, p W 0.42" -pwidth 0.42
    logic c6 p 0.35 0.25 "svt, n L 0.35, p L 0.25"
    logic c7 p 0.25 0.35 "svt, n L 0.25, p L 0.35, p W 0.42" -pwidth 0.42
    logic c9 p 0.35 0.35 "svt, L 0.35, p W 0.42" -pwidth 0.42
    foreach length {0.27 0.28 0.29 0.30} {
        logic p[string range $length 2 end] p 0.25 $length "svt, n L 0.25, p L $length, p W 0.42" \
            -pwidth 0.42 -cells nand2 -family inv_c4
    }
    schmitt schmittinv_a5 inv_a ph 0.15 0.55 {length 0.5} "today, N1 N3 L 0.5"
    schmitt schmittinv_a2 inv_a ph 0.15 0.55 fingers "today, N1 N3 two fingers"
    schmitt schmittinv_b5 inv_b ph 0.25 0.55 {length 0.5} "hvt, L 0.25, N1 N3 L 0.5"
    schmitt schmittinv_c inv_c p 0.25 0.55 {} "svt, L 0.25"
    schmitt schmittinv_c5 inv_c p 0.25 0.55 {length 0.5} "svt, L 0.25, N1 N3 L 0.5"
    schmitt schmittinv_c8 inv_c p 0.25 0.55 {length 0.8} "svt, L 0.25, N1 N3 L 0.8"
    schmitt schmittinv_c2 inv_c p 0.25 0.55 fingers "svt, L 0.25, N1 N3 two fingers"
    schmitt schmittinv_cn inv_c p 0.25 0.55 nfeedback "svt, L 0.25, N3 two fingers"
    schmitt schmittinv_cf inv_c p 0.25 0.55 feedback "svt, L 0.25, N3 P3 two fingers"
}


proc sizing::main {arguments} {
    variable candidates
    variable corners
    variable samples
    variable jobs
    variable work
    variable mismatch_corner
    variable speed_corners
    set only *
    set skip {}
    if {[llength $arguments] % 2} {error "sizing: options come in pairs: $arguments"}
    foreach {option value} $arguments {
        switch -- $option {
            -only {set only $value}
            -samples - -jobs {
                if {![string is integer -strict $value] || $value < 1} {error "sizing: $option '$value' is no count"}
                set [string range $option 1 end] $value
            }
            -skip {
                if {$value ni {mismatch speed leakage}} {error "sizing: nothing to skip called '$value'"}
                lappend skip $value
            }
            default {error "sizing: no option '$option' (known: -only, -samples, -jobs, -skip)"}
        }
    }
    study
    set chosen [lmap name [dict keys $candidates] {expr {[string match $only $name] ? $name : [continue]}}]
    set kits [lmap kit {kit_inv_1 kit_nand2_1 kit_nor2_1} {expr {[string match $only $kit] ? $kit : [continue]}}]
    if {[llength $chosen] + [llength $kits] == 0} {error "sizing: no candidate matches '$only'"}
    set started [clock seconds]

    # Decks
    set runs {}
    foreach name $chosen {
        set candidate [dict get $candidates $name]
        set cell [dict get $candidate cell]
        set folder [file join $work $name]
        foreach corner_name $corners {
            set corner [corner $corner_name]
            lassign [supply_deck $name $cell [subckt $name] [list [netlist $candidate]] $corner] lines checks
            write [file join $folder supply_$corner_name deck.sp] $lines
            lappend runs [list $name supply $corner_name "" $checks [file join $folder supply_$corner_name]]
            if {$cell eq "schmittinv" && [dict get $corner vdd] < 1} {
                write [file join $folder hysteresis_$corner_name deck.sp] [hysteresis_deck $candidate $corner]
                lappend runs [list $name hysteresis $corner_name "" {} [file join $folder hysteresis_$corner_name]]
            }
        }
        if {"mismatch" ni $skip} {
            set corner [corner $mismatch_corner]
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lassign [supply_deck $name $cell [subckt $name] [list [netlist $candidate]] $corner $seed] lines checks
                set here [file join $folder mismatch supply_$seed]
                write [file join $here deck.sp] $lines
                lappend runs [list $name mm_supply $mismatch_corner $seed $checks $here]
                if {$cell eq "schmittinv"} {
                    set here [file join $folder mismatch hysteresis_$seed]
                    write [file join $here deck.sp] [hysteresis_deck $candidate $corner $seed]
                    lappend runs [list $name mm_hysteresis $mismatch_corner $seed {} $here]
                }
            }
        }
        if {"leakage" ni $skip} {
            write [file join $folder leakage deck.sp] [leakage_deck $name $cell [subckt $name] \
                [list [netlist $candidate]] {0.4 1.8}]
            lappend runs [list $name leakage "" "" {} [file join $folder leakage]]
        }
        if {"speed" ni $skip} {
            set inverter [family_inverter $candidate]
            set netlists [list [netlist $candidate]]
            if {[dict get $inverter name] ne $name} {lappend netlists [netlist $inverter]}
            foreach corner_name $speed_corners {
                write [file join $folder speed_$corner_name deck.sp] [speed_deck $name $cell [subckt $name] \
                    [subckt [dict get $inverter name]] $netlists [corner $corner_name]]
                lappend runs [list $name speed $corner_name "" {} [file join $folder speed_$corner_name]]
            }
        }
    }
    # The kit's counterparts. Its schematic netlists give no junction areas.
    foreach cell {inv nand2 nor2} kit {inv_1 nand2_1 nor2_1} {
        if {"kit_$kit" ni $kits} continue
        set netlists [kit_subckts $kit]
        foreach corner_name $corners {
            set folder [file join $work kit_$kit supply_$corner_name]
            lassign [supply_deck kit_$kit $cell sky130_fd_sc_hd__$kit $netlists [corner $corner_name]] lines checks
            write [file join $folder deck.sp] $lines
            lappend runs [list kit_$kit supply $corner_name "" $checks $folder]
        }
        if {"mismatch" ni $skip} {
            for {set seed 1} {$seed <= $samples} {incr seed} {
                set folder [file join $work kit_$kit mismatch supply_$seed]
                lassign [supply_deck kit_$kit $cell sky130_fd_sc_hd__$kit $netlists [corner $mismatch_corner] $seed] lines checks
                write [file join $folder deck.sp] $lines
                lappend runs [list kit_$kit mm_supply $mismatch_corner $seed $checks $folder]
            }
        }
        if {"speed" ni $skip} {
            set netlists [kit_subckts [lsort -unique [list inv_1 $kit]]]
            foreach corner_name $speed_corners {
                set folder [file join $work kit_$kit speed_$corner_name]
                write [file join $folder deck.sp] [speed_deck kit_$kit $cell sky130_fd_sc_hd__$kit \
                    sky130_fd_sc_hd__inv_1 $netlists [corner $corner_name]]
                lappend runs [list kit_$kit speed $corner_name "" {} $folder]
            }
        }
        if {"leakage" ni $skip} {
            set folder [file join $work kit_$kit leakage]
            write [file join $folder deck.sp] [leakage_deck kit_$kit $cell sky130_fd_sc_hd__$kit \
                [kit_subckts $kit] {0.4 1.8}]
            lappend runs [list kit_$kit leakage "" "" {} $folder]
        }
    }
    foreach run $runs {
        set folder [lindex $run end]
        file delete [file join $folder run.log] [file join $folder levels.txt]
    }
    puts "sizing: [llength $runs] decks, $jobs at a time"
    run_all [lmap run $runs {lindex $run end}]

    # Figures
    set figures {}
    foreach run $runs {
        lassign $run name kind corner_name seed checks folder
        switch -- $kind {
            supply {
                dict set figures $name supply_$corner_name [mv [levels_of $folder $checks]]
            }
            mm_supply {
                append_figure figures $name mm_supply [mv [levels_of $folder $checks]]
            }
            hysteresis - mm_hysteresis {
                set values [printed [log_of $folder] {out_vtp out_vtm}]
                set vdd [dict get [corner $corner_name] vdd]
                set percent [expr {100 * ([dict get $values out_vtp] - [dict get $values out_vtm]) / $vdd}]
                if {$kind eq "hysteresis"} {
                    dict set figures $name hysteresis_$corner_name [format %.2f $percent]
                } else {
                    append_figure figures $name mm_hysteresis $percent
                }
            }
            leakage {
                set text [log_of $folder]
                foreach supply {0.4 1.8} {
                    set tag [string map {. v} $supply]
                    set names [regexp -all -inline "leak_${tag}_\\d+" [join [regexp -all -inline -line {^leak_\S+} $text]]]
                    if {[llength $names] == 0} {error "sizing: $folder printed no leakage at $supply V"}
                    set worst [tcl::mathfunc::max {*}[dict values [printed $text $names]]]
                    dict set figures $name leak_$tag [format %.4g [expr {1e15 * $worst}]]
                }
            }
            speed {
                set values [printed [log_of $folder] {out_rise out_fall out_charge}]
                set vdd [dict get [corner $corner_name] vdd]
                dict set figures $name delay_$corner_name \
                    [format %.4g [expr {1e9 * ([dict get $values out_rise] + [dict get $values out_fall]) / 2}]]
                dict set figures $name energy_$corner_name \
                    [format %.4g [expr {-1e15 * $vdd * [dict get $values out_charge]}]]
            }
        }
    }
    report $figures $chosen [join [concat tclsh benches/study/sizing.tcl $arguments]] \
        [expr {[clock seconds] - $started}]
}

proc sizing::append_figure {variable name key value} {
    upvar 1 $variable figures
    set values {}
    if {[dict exists $figures $name $key]} {set values [dict get $figures $name $key]}
    dict set figures $name $key [lappend values $value]
}

# results.csv and results.md
proc sizing::report {figures chosen command seconds} {
    variable candidates
    variable corners
    variable work
    variable samples
    set columns {candidate cell pullup note sites}
    foreach corner $corners {lappend columns supply_${corner}_mv}
    lappend columns mm_supply_min_mv mm_supply_median_mv mm_supply_max_mv mm_supply_over_250 \
        hysteresis_tt_025C_0v40_pct hysteresis_ss_025C_0v40_pct \
        mm_hysteresis_min_pct mm_hysteresis_median_pct mm_hysteresis_max_pct mm_hysteresis_under_15 \
        leak_0v4_fA leak_1v8_fA delay_tt_025C_1v80_ns energy_tt_025C_1v80_fJ \
        delay_tt_025C_0v40_ns energy_tt_025C_0v40_fJ
    set rows {}
    foreach name [concat $chosen [lsort [lmap key [dict keys $figures] {expr {[string match kit_* $key] ? $key : [continue]}}]]] {
        set row [dict create candidate $name]
        if {[dict exists $candidates $name]} {
            set candidate [dict get $candidates $name]
            dict set row cell [dict get $candidate cell]
            dict set row pullup [dict get $candidate pullup]
            dict set row note [dict get $candidate note]
            dict set row sites [sites $candidate]
        } else {
            dict set row cell [string range $name 4 end]
            dict set row pullup hvt
            dict set row note "the kit's schematic"
        }
        set found [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        dict for {key value} $found {
            if {$key in {mm_supply mm_hysteresis}} continue
            dict set row $key $value
        }
        foreach corner $corners {
            if {[dict exists $found supply_$corner]} {dict set row supply_${corner}_mv [dict get $found supply_$corner]}
        }
        if {[dict exists $found mm_supply]} {
            lassign [spread [dict get $found mm_supply]] low middle high
            dict set row mm_supply_min_mv $low
            dict set row mm_supply_median_mv $middle
            dict set row mm_supply_max_mv $high
            dict set row mm_supply_over_250 [llength [lmap value [dict get $found mm_supply] {expr {$value > 250 ? 1 : [continue]}}]]
        }
        if {[dict exists $found mm_hysteresis]} {
            lassign [spread [dict get $found mm_hysteresis]] low middle high
            dict set row mm_hysteresis_min_pct [format %.2f $low]
            dict set row mm_hysteresis_median_pct [format %.2f $middle]
            dict set row mm_hysteresis_max_pct [format %.2f $high]
            dict set row mm_hysteresis_under_15 [llength [lmap value [dict get $found mm_hysteresis] {expr {$value < 15 ? 1 : [continue]}}]]
        }
        foreach {key column} {hysteresis_tt_025C_0v40 hysteresis_tt_025C_0v40_pct hysteresis_ss_025C_0v40 hysteresis_ss_025C_0v40_pct
                              leak_0v4 leak_0v4_fA leak_1v8 leak_1v8_fA
                              delay_tt_025C_1v80 delay_tt_025C_1v80_ns energy_tt_025C_1v80 energy_tt_025C_1v80_fJ
                              delay_tt_025C_0v40 delay_tt_025C_0v40_ns energy_tt_025C_0v40 energy_tt_025C_0v40_fJ} {
            if {[dict exists $row $key]} {
                dict set row $column [dict get $row $key]
                dict unset row $key
            }
        }
        lappend rows $row
    }
    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    set csv [list "# Generated by $command on $commit, mismatch seeds 1 to $samples" [join $columns ,]]
    set markdown [list "Generated by \`$command\` on $commit in $seconds s." "" \
        "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        set fields [lmap column $columns {expr {[dict exists $row $column] ? [dict get $row $column] : ""}}]
        lappend csv [join [lmap field $fields {expr {[string match {*[, ]*} $field] ? "\"$field\"" : $field}}] ,]
        lappend markdown "| [join $fields { | }] |"
    }
    write [file join $work results.csv] $csv
    write [file join $work results.md] $markdown
    puts [join $markdown \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "sizing: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {sizing::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
