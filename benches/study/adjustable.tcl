# Usage: tclsh benches/study/adjustable.tcl ?-only GLOBS? ?-mismatch GLOBS? ?-samples N? ?-jobs N?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches study sizing.tcl]

namespace eval adjustable {
    variable settings {00 {0 0} 10 {1 0} 01 {0 1} 11 {1 1}}
    variable narrow 00
    variable family inv_c4
    variable work build/study/adjustable
    variable names {}
}

# Candidates

# A, B, A, B, A ... for a row of fingers between two nets
proc adjustable::fingers {outer role inner count} {
    set island [list $outer]
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend island $role [expr {$finger % 2 ? $outer : $inner}]
    }
    return $island
}

# A leg of two devices in series, folded so that neighbouring legs share
# their end columns. Each leg keeps its own middle net, unless one select
# serves them all.
proc adjustable::series {outer first middle second inner count {selects ""}} {
    if {$selects eq 1 && $count > 1} {
        return [concat [list $outer $first] [fingers $middle $second $inner $count]]
    }
    set island [list $outer]
    for {set leg 1} {$leg <= $count} {incr leg} {
        set node [expr {$count > 1 ? "$middle$leg" : $middle}]
        if {$leg % 2} {
            lappend island $first $node $second $inner
        } else {
            lappend island $second $node $first $outer
        }
    }
    return $island
}

# Devices on one gate in series, with the nets between them numbered
proc adjustable::stack {from role between count to} {
    set island [list $from]
    for {set device 1} {$device < $count} {incr device} {
        lappend island $role $between$device
    }
    return [concat $island [list $role $to]]
}

# KIND FINGERS ?LENGTH? ?STACK? ?SELECTS?, with the defaults filled in
proc adjustable::leg {name leg} {
    lassign $leg kind count length stack selects
    if {$length eq ""} {set length 0.25}
    if {$stack eq ""} {set stack 1}
    if {$selects eq ""} {set selects $count}
    if {$stack > 1 && ($count != 1 || $kind ni {direct pdirect})} {
        error "adjustable: $name: only a direct leg of one finger takes a stack"
    }
    if {$selects != $count && ($selects != 1 || $kind ni {feedback input nfeedback})} {
        error "adjustable: $name: a $kind leg takes one select for each finger"
    }
    return [list $kind $count $length $stack $selects]
}

# Two islands that share an end net as one, or nothing
proc adjustable::joined {first second} {
    if {[lindex $first end] eq [lindex $second 0]} {
        return [concat $first [lrange $second 1 end]]
    }
    if {[lindex $first end] eq [lindex $second end]} {
        return [concat $first [lrange [lreverse $second] 1 end]]
    }
    if {[lindex $first 0] eq [lindex $second end]} {
        return [concat $second [lrange $first 1 end]]
    }
    if {[lindex $first 0] eq [lindex $second 0]} {
        return [concat [lreverse $second] [lrange $first 1 end]]
    }
    return {}
}

# Islands that end on the same net become one, until no two do
proc adjustable::merge {islands} {
    for {set first 0} {$first < [llength $islands]} {incr first} {
        for {set second [expr {$first + 1}]} {$second < [llength $islands]} {incr second} {
            set together [joined [lindex $islands $first] [lindex $islands $second]]
            if {$together ne ""} {
                set islands [lreplace $islands $second $second]
                lset islands $first $together
                set second $first
            }
        }
    }
    return $islands
}

# schmittinv_cf's stage with legs that the selects switch, each given as
# {KIND FINGERS ?LENGTH? ?STACK? ?SELECTS?}. Upper legs, on TU:
#   feedback  nfet feedback leg (NF) through an nfet select on TU (NU)
#   input     second lower stack nfet (NL) through an nfet select on TU's
#             complement (NV), with its inverter (NUI, PUI)
#   pinput    the same nfet through a pfet select on TU (PU) at nx's end
#   bypass    an nfet select on TU's complement (NV) from VGND past the
#             first FINGERS of the N1 in series
#   direct    nfet from Y (NY) through an nfet select on TU's complement (NW)
#   pdirect   the same nfet through a pfet select on TU (PS) at Y's end
#   xfeedback pfet feedback leg on Y's complement (PX) through a pfet select
#             on TU's complement (PT), with both inverters (NYI, PYI)
#   stack     pfet beside P2 (PA) through an nfet select on TU (NT) at px
# Lower legs, on TD:
#   input     second upper stack pfet (PL) through a pfet select on TD (PD)
#   bypass    a pfet select on TD (PD) from VPWR past the first FINGERS of
#             the P1 in series
#   direct    pfet to Y (PY) through a pfet select on TD (PW)
#   nfeedback pfet feedback leg (PF) through an nfet select on TD (ND)
#   pfeedback pfet feedback leg (PF) through a pfet select on TD's
#             complement (PE), with its inverter (NDI, PDI)
#   xfeedback nfet feedback leg on Y's complement (NX) through an nfet
#             select on TD (ND), with Y's inverter
#   stack     nfet beside N2 (NA) through an nfet select on TD (NG) at nx
# LENGTH is that of the leg's device on A or Y, and every select has L 0.25.
# A direct leg's device on A can be a STACK of two or more in series, and
# one select can serve every finger of a feedback or input leg (SELECTS 1).
# N1 and P1 take {W L ?SERIES?}, N2 and P2 {W L}, N3 and P3 {FINGERS L}.
# The islands are merged where their ends meet, unless -islands gives them.
proc adjustable::candidate {name note args} {
    variable family
    variable names
    set defaults {-cell schmittinvadj -n1 {0.42 0.25} -n2 {0.42 0.25} -n3 {2 0.25}
        -p1 {0.55 0.25} -p2 {0.55 0.25} -p3 {2 0.25} -upper {} -lower {} -islands {}}
    set options [dict merge $defaults $args]
    dict for {option -} $options {
        if {![dict exists $defaults $option]} {error "adjustable: $name: no option '$option'"}
    }
    dict with options {}
    lassign ${-n3} nfingers nlength
    lassign ${-p3} pfingers plength
    lassign ${-n1} nwidth nstack_length nstack
    lassign ${-p1} pwidth pstack_length pstack
    if {$nstack eq ""} {set nstack 1}
    if {$pstack eq ""} {set pstack 1}
    set roles [dict create \
        N1 [list n A $nwidth $nstack_length] N2 [list n A {*}${-n2}] N3 [list n Y 0.42 $nlength] \
        P1 [list p A $pwidth $pstack_length] P2 [list p A {*}${-p2}] P3 [list p Y 0.55 $plength]]
    set nislands [list [concat [stack VGND N1 na $nstack nx] {N2 Y}] [fingers VPWR N3 nx $nfingers]]
    set pislands [list [concat [stack VPWR P1 pa $pstack px] {P2 Y}]]
    set pfeedback [fingers VGND P3 px $pfingers]
    set inverters {}

    foreach leg ${-upper} {
        lassign [leg $name $leg] kind count length stack selects
        switch -- $kind {
            feedback {
                dict set roles NU {n TU 0.42 0.25}
                dict set roles NF [list n Y 0.42 $length]
                lappend nislands [series VPWR NU uf NF nx $count $selects]
            }
            input {
                dict set roles NV {n tub 0.42 0.25}
                dict set roles NL [list n A 0.42 $length]
                lappend nislands [series VGND NV ui NL nx $count $selects]
                dict set inverters U TU
            }
            bypass {
                if {$count >= $nstack} {error "adjustable: $name: a bypass of $count needs more than $nstack N1 in series"}
                dict set roles NV {n tub 0.42 0.25}
                lappend nislands [list VGND NV na$count]
                dict set inverters U TU
            }
            xfeedback {
                dict set roles PT {p tub 0.55 0.25}
                dict set roles PX [list p yb 0.55 $length]
                lappend pislands [series VPWR PT ux PX nx $count]
                dict set inverters U TU
                dict set inverters Y Y
            }
            stack {
                dict set roles NT {n TU 0.42 0.25}
                dict set roles PA [list p A 0.55 $length]
                lappend nislands [list px NT us]
                lappend pislands [list us PA Y]
            }
            pinput {
                dict set roles PU {p TU 0.55 0.25}
                dict set roles NL [list n A 0.42 $length]
                lappend pislands [fingers nx PU up $count]
                lappend nislands [fingers VGND NL up $count]
            }
            pdirect {
                dict set roles PS {p TU 0.55 0.25}
                dict set roles NY [list n A 0.42 $length]
                lappend pislands [fingers Y PS up $count]
                if {$stack > 1} {
                    lappend nislands [stack up NY uy $stack VGND]
                } else {
                    lappend nislands [fingers VGND NY up $count]
                }
            }
            direct {
                dict set roles NW {n tub 0.42 0.25}
                dict set roles NY [list n A 0.42 $length]
                lappend nislands [series VGND NW ud NY Y $count]
                dict set inverters U TU
            }
            default {error "adjustable: $name: no upper leg '$kind'"}
        }
    }

    foreach leg ${-lower} {
        lassign [leg $name $leg] kind count length stack selects
        switch -- $kind {
            input {
                dict set roles PD {p TD 0.55 0.25}
                dict set roles PL [list p A 0.55 $length]
                lappend pislands [series VPWR PD di PL px $count $selects]
            }
            bypass {
                if {$count >= $pstack} {error "adjustable: $name: a bypass of $count needs more than $pstack P1 in series"}
                dict set roles PD {p TD 0.55 0.25}
                lappend pislands [list VPWR PD pa$count]
            }
            nfeedback {
                dict set roles PF [list p Y 0.55 $length]
                dict set roles ND {n TD 0.42 0.25}
                set pfeedback [fingers px P3 VGND $pfingers]
                lappend pislands [fingers px PF dn $count]
                lappend nislands [fingers VGND ND dn $selects]
            }
            xfeedback {
                dict set roles ND {n TD 0.42 0.25}
                dict set roles NX [list n yb 0.42 $length]
                lappend nislands [series VGND ND dx NX px $count]
                dict set inverters Y Y
            }
            stack {
                dict set roles NG {n TD 0.42 0.25}
                dict set roles NA [list n A 0.42 $length]
                lappend nislands [series nx NG ds NA Y $count]
            }
            pfeedback {
                dict set roles PF [list p Y 0.55 $length]
                dict set roles PE {p tdb 0.55 0.25}
                lappend pislands [series VGND PE dp PF px $count]
                dict set inverters D TD
            }
            direct {
                dict set roles PW {p TD 0.55 0.25}
                dict set roles PY [list p A 0.55 $length]
                if {$stack > 1} {
                    lappend pislands [concat {VPWR PW} [stack dd PY dy $stack Y]]
                } else {
                    lappend pislands [series VPWR PW dd PY Y $count]
                }
            }
            default {error "adjustable: $name: no lower leg '$kind'"}
        }
    }
    if {$pfingers > 0} {set pislands [linsert $pislands 1 $pfeedback]}

    # Select and output inverters, inv_1's devices. The buffer's own output
    # inverter gives Y's complement.
    if {${-cell} eq "schmittbufadj" && [dict exists $inverters Y]} {
        dict unset inverters Y
        dict for {role spec} $roles {
            if {[lindex $spec 1] eq "yb"} {dict set roles $role [lreplace $spec 1 1 X]}
        }
        set nislands [string map {yb X} $nislands]
        set pislands [string map {yb X} $pislands]
    }
    dict for {letter select} $inverters {
        set output [string tolower $select]b
        dict set roles N${letter}I [list n $select 0.42 0.25]
        dict set roles P${letter}I [list p $select 0.42 0.25]
        lappend nislands [list VGND N${letter}I $output]
        lappend pislands [list VPWR P${letter}I $output]
    }

    if {${-cell} eq "schmittbufadj"} {
        dict set roles NO {n Y 0.42 0.25}
        dict set roles PO {p Y 0.42 0.25}
        lappend nislands {VGND NO X}
        lappend pislands {VPWR PO X}
    } elseif {${-cell} ne "schmittinvadj"} {
        error "adjustable: $name: no cell kind '${-cell}'"
    }
    set islands [concat [merge $nislands] [merge $pislands]]
    if {[llength ${-islands}]} {
        if {[connections ${-islands}] ne [connections $islands]} {
            error "adjustable: $name: the islands given do not hold the candidate's devices"
        }
        set islands [lrange ${-islands} 0 end]
    }
    sizing::candidate $name ${-cell} $family svt $note $roles $islands
    lappend names $name
}

# Every device as its role and its two nets
proc adjustable::connections {islands} {
    set devices {}
    foreach island $islands {
        for {set index 1} {$index < [llength $island] - 1} {incr index 2} {
            lappend devices [list [lindex $island $index] \
                [lsort [list [lindex $island $index-1] [lindex $island $index+1]]]]
        }
    }
    return [lsort $devices]
}

proc adjustable::device_count {candidate} {
    set count 0
    foreach island [dict get $candidate islands] {
        incr count [expr {([llength $island] - 1) / 2}]
    }
    return $count
}

# Decks

proc adjustable::level {high} {
    return [expr {$high ? "vdd" : "0"}]
}

proc adjustable::header {title corner seed netlists} {
    set lines [sizing::header $title $corner [expr {$seed ne ""}] $seed $netlists]
    return [lreplace $lines 1 1 "* Generated by tclsh benches/study/adjustable.tcl; do not edit"]
}

proc adjustable::output {candidate} {
    return [lindex [sizing::ports [dict get $candidate cell]] end]
}

proc adjustable::inverting {candidate} {
    return [expr {[dict get $candidate cell] eq "schmittinvadj"}]
}

# The sizing study's ramp, one cell for each setting on the same input,
# each loaded by a family inverter
proc adjustable::hysteresis_deck {candidate corner chosen {seed ""}} {
    variable settings
    variable family
    set rate 0.0005
    set name [dict get $candidate name]
    set cell [dict get $candidate cell]
    set inverter [dict get $sizing::candidates $family]
    set vdd [dict get $corner vdd]
    set turn [expr {$vdd / $rate}]
    set lines [header "adjustable: hysteresis of $name at [dict get $corner name]" $corner $seed \
        [list [sizing::netlist $candidate] [sizing::netlist $inverter]]]
    lappend lines "Vsup vdd 0 {vdd}" "Vin in 0 PWL(0 0 $turn {vdd} [expr {2 * $turn}] 0)"
    foreach setting $chosen {
        lassign [dict get $settings $setting] up down
        set nets [dict merge [supplies] [list A in TU [level $up] TD [level $down] [output $candidate] out_$setting]]
        lappend lines [instance dut_$setting [sizing::subckt $name] [sizing::ports $cell] $nets]
        lappend lines [instance load_$setting [sizing::subckt $family] [sizing::ports inv] \
            [sizing::cell_nets $inverter out_$setting load_$setting]]
    }
    set half [expr {$vdd / 2}]
    lassign [expr {[inverting $candidate] ? {fall rise} : {rise fall}}] up_edge down_edge
    lappend lines ".control" "tran 1 [expr {2 * $turn}] 0 1"
    foreach setting $chosen {
        lappend lines "meas tran vtp_$setting find v(in) when v(out_$setting) = $half $up_edge=1 to=$turn" \
            "meas tran vtm_$setting find v(in) when v(out_$setting) = $half $down_edge=1 td=$turn"
    }
    foreach setting $chosen {
        foreach threshold {vtp vtm} {
            lappend lines "let out_${threshold}_$setting = ${threshold}_$setting" "print out_${threshold}_$setting"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Chains of four from a low and a high input in every setting, on the
# staircase of the sizing study
proc adjustable::supply_deck {candidate corner {seed ""}} {
    variable settings
    set name [dict get $candidate name]
    set cell [dict get $candidate cell]
    set lines [header "adjustable: lowest supply of $name at [dict get $corner name]" $corner $seed \
        [list [sizing::netlist $candidate]]]
    lassign [staircase Vsup vdd [supply_levels]] source seconds
    lappend lines $source
    set checks {}
    dict for {setting levels} $settings {
        lassign $levels up down
        foreach input {low high} start {0 vdd} {
            lassign [chain s${setting}_$input [sizing::subckt $name] [sizing::ports $cell] [output $candidate] \
                [list TU [level $up] TD [level $down]] $start [expr {$input eq "high"}] \
                [inverting $candidate] $sizing::stages] more stage_checks
            lappend lines {*}$more
            dict lappend checks $setting {*}$stage_checks
        }
    }
    set probes [list v(vdd)]
    dict for {setting pairs} $checks {
        foreach {node -} $pairs {lappend probes v($node)}
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "tran 1 $seconds" "linearize" "wrdata levels.txt [join $probes]" "echo done" ".endc" ".end"
    return [list $lines $checks]
}

# Readers

# The share of the supply from one threshold to another, in %, positive when
# the second is the higher
proc adjustable::share {from to vdd} {
    foreach value [list $from $to $vdd] {
        if {![sizing::is_number $value]} {error "adjustable: threshold or supply '$value' is not a number"}
    }
    if {$vdd <= 0} {error "adjustable: supply $vdd is not above 0"}
    return [expr {100.0 * ($to - $from) / $vdd}]
}

# Hysteresis of each setting that the run printed, and the two shifts when
# it printed the settings they need
proc adjustable::figures {text vdd chosen} {
    set names {}
    foreach setting $chosen {lappend names out_vtp_$setting out_vtm_$setting}
    set values [sizing::printed $text $names]
    set figures {}
    foreach setting $chosen {
        dict set figures vtp_$setting [dict get $values out_vtp_$setting]
        dict set figures vtm_$setting [dict get $values out_vtm_$setting]
        dict set figures hysteresis_$setting [share [dict get $values out_vtm_$setting] [dict get $values out_vtp_$setting] $vdd]
    }
    if {"00" in $chosen && "10" in $chosen} {
        dict set figures upper [share [dict get $values out_vtp_00] [dict get $values out_vtp_10] $vdd]
    }
    if {"00" in $chosen && "01" in $chosen} {
        dict set figures lower [share [dict get $values out_vtm_01] [dict get $values out_vtm_00] $vdd]
    }
    return $figures
}

# The settings whose two thresholds the run printed. A crossing that was
# never found leaves its figure out, and anything else unreadable fails.
proc adjustable::crossed {text chosen} {
    set crossed {}
    foreach setting $chosen {
        if {[catch {sizing::printed $text [list out_vtp_$setting out_vtm_$setting]} message]} {
            if {![string match "sizing: the run printed no *" $message]} {error $message}
            continue
        }
        lappend crossed $setting
    }
    return $crossed
}

# The lowest supply of each setting, by the sizing study's rule
proc adjustable::supplies_of {folder checks} {
    set path [file join $folder levels.txt]
    if {![file exists $path]} {error "adjustable: $folder wrote no levels.txt: [string range [sizing::log_of $folder] end-400 end]"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names [list v(vdd)]
    dict for {setting pairs} $checks {
        foreach {node -} $pairs {lappend names v($node)}
    }
    set table [sizing::table $text $names]
    set lowest {}
    set first 1
    dict for {setting pairs} $checks {
        set last [expr {$first + [llength $pairs] / 2 - 1}]
        set rows [lmap row $table {concat [lindex $row 0] [lrange $row $first $last]}]
        set levels [lmap {- level} $pairs {set level}]
        dict set lowest $setting [sizing::mv [sizing::lowest_supply $rows $levels]]
        set first [expr {$last + 1}]
    }
    return $lowest
}

# The study

proc adjustable::study {} {
    variable names
    set names {}
    sizing::logic c4 p 0.25 0.25 "svt, L 0.25, p W 0.42" -pwidth 0.42 -cells inv
    candidate adj_none "schmittinv_cf, selects unconnected"

    # TU alone
    foreach count {1 2 4} {
        candidate adj_u$count "nfet feedback leg, $count x" -upper [list [list feedback $count]]
    }
    candidate adj_u1s "nfet feedback leg, NF at L 0.15" -upper {{feedback 1 0.15}}
    candidate adj_ui "nfet input leg" -upper {{input 1}}
    candidate adj_ui2 "nfet input leg, 2 x" -upper {{input 2}}
    candidate adj_ui2a "nfet input leg, 2 x on one select" -upper {{input 2 0.25 1 1}}
    candidate adj_uil5 "nfet input leg, N1 at L 0.5" -upper {{input 1}} -n1 {0.42 0.5}
    candidate adj_ui2s "nfet input leg, two N1 in series" -upper {{input 1}} -n1 {0.42 0.25 2}
    candidate adj_uf1i1 "nfet feedback leg and nfet input leg" -upper {{feedback 1} {input 1}}
    candidate adj_up "nfet input leg through a pfet select on TU" -upper {{pinput 1}}
    candidate adj_ub2 "two N1 in series, one bypassed" -n1 {0.42 0.25 2} -upper {{bypass 1}}
    candidate adj_ub3 "three N1 in series, two bypassed" -n1 {0.42 0.25 3} -upper {{bypass 2}}
    candidate adj_uw "nfet from Y" -upper {{direct 1}}
    candidate adj_uy "nfet from Y through a pfet select on TU" -upper {{pdirect 1}}
    candidate adj_uy35 "nfet at L 0.35 from Y through a pfet select on TU" -upper {{pdirect 1 0.35}}
    candidate adj_uy5 "nfet at L 0.5 from Y through a pfet select on TU" -upper {{pdirect 1 0.5}}
    candidate adj_uy2 "two nfets from Y through a pfet select on TU" -upper {{pdirect 1 0.25 2}}
    candidate adj_uy3 "three nfets from Y through a pfet select on TU" -upper {{pdirect 1 0.25 3}}
    candidate adj_ux "pfet feedback leg on Y's complement" -upper {{xfeedback 1}}
    candidate adj_us "pfet beside P2 through an nfet select on TU" -upper {{stack 1}}

    # TD alone
    foreach count {1 2 4} {
        candidate adj_dn$count "pfet feedback leg, $count x" -lower [list [list nfeedback $count]]
    }
    candidate adj_dp "pfet feedback leg through a pfet select" -lower {{pfeedback 1}}
    candidate adj_di "pfet input leg" -lower {{input 1}}
    candidate adj_di42 "pfet input leg, P1 W 0.42" -lower {{input 1}} -p1 {0.42 0.25}
    candidate adj_di2 "pfet input leg, 2 x" -lower {{input 2}}
    candidate adj_dil5 "pfet input leg, P1 at L 0.5" -lower {{input 1}} -p1 {0.55 0.5}
    candidate adj_di2s "pfet input leg, two P1 in series" -p1 {0.55 0.25 2} -lower {{input 1}}
    candidate adj_db2 "two P1 in series, one bypassed" -p1 {0.55 0.25 2} -lower {{bypass 1}}
    candidate adj_db3 "three P1 in series, two bypassed" -p1 {0.55 0.25 3} -lower {{bypass 2}}
    candidate adj_didn "pfet input leg and pfet feedback leg" -lower {{input 1} {nfeedback 1}}
    candidate adj_didn2 "pfet input leg and pfet feedback leg 2 x" -lower {{input 1} {nfeedback 2}}
    candidate adj_didn2a "pfet input leg and pfet feedback leg 2 x on one select" \
        -lower {{input 1} {nfeedback 2 0.25 1 1}}
    candidate adj_di2dn "pfet input leg 2 x and pfet feedback leg" -lower {{input 2} {nfeedback 1}}
    candidate adj_di2adn "pfet input leg 2 x on one select and pfet feedback leg" \
        -lower {{input 2 0.25 1 1} {nfeedback 1}}
    candidate adj_di2adn2a "pfet input leg and pfet feedback leg, each 2 x on one select" \
        -lower {{input 2 0.25 1 1} {nfeedback 2 0.25 1 1}}
    candidate adj_dw "pfet to Y" -lower {{direct 1}}
    candidate adj_dw35 "pfet at L 0.35 to Y" -lower {{direct 1 0.35}}
    candidate adj_dw5 "pfet at L 0.5 to Y" -lower {{direct 1 0.5}}
    candidate adj_dw2 "two pfets to Y" -lower {{direct 1 0.25 2}}
    candidate adj_dw3 "three pfets to Y" -lower {{direct 1 0.25 3}}
    candidate adj_dx "nfet feedback leg on Y's complement" -lower {{xfeedback 1}}
    candidate adj_ds "nfet beside N2 through an nfet select on TD" -lower {{stack 1}}

    # Both selects
    set lower2 {{input 1} {nfeedback 2 0.25 1 1}}
    set lower3 {{input 1} {nfeedback 3 0.25 1 1}}
    candidate adj_k1 "TU as adj_ub3, TD as adj_didn2a" -n1 {0.42 0.25 3} -upper {{bypass 2}} -lower $lower2
    candidate adj_k1f1 "adj_k1 with N3 and P3 in one finger" -n3 {1 0.25} -p3 {1 0.25} \
        -n1 {0.42 0.25 3} -upper {{bypass 2}} -lower $lower2
    candidate adj_k1p1 "adj_k1 with P3 in one finger" -p3 {1 0.25} \
        -n1 {0.42 0.25 3} -upper {{bypass 2}} -lower $lower2
    candidate adj_k1f3 "adj_k1 with N3 and P3 in three fingers" -n3 {3 0.25} -p3 {3 0.25} \
        -n1 {0.42 0.25 3} -upper {{bypass 2}} -lower $lower2
    candidate adj_k2 "TU as adj_ui2s, TD as adj_didn2a" -n1 {0.42 0.25 2} -upper {{input 1}} -lower $lower2
    candidate adj_k3 "TU as adj_ui2a, TD as adj_di2adn" \
        -upper {{input 2 0.25 1 1}} -lower {{input 2 0.25 1 1} {nfeedback 1}}
    candidate adj_k4 "TU as adj_ui2s, TD as adj_di2adn2a" \
        -n1 {0.42 0.25 2} -upper {{input 1}} -lower {{input 2 0.25 1 1} {nfeedback 2 0.25 1 1}}
    candidate adj_k5 "four N1 in series, three bypassed, TD as adj_didn2a" \
        -n1 {0.42 0.25 4} -upper {{bypass 3}} -lower $lower2
    candidate adj_k6 "N3 and P3 in one finger, nfet feedback leg 2 x on one select, TD as adj_didn2a" \
        -n3 {1 0.25} -p3 {1 0.25} -upper {{feedback 2 0.25 1 1}} -lower $lower2
    candidate adj_k7 "N3 and P3 in one finger, nfet feedback leg 3 x on one select, TD as adj_didn2a" \
        -n3 {1 0.25} -p3 {1 0.25} -upper {{feedback 3 0.25 1 1}} -lower $lower2
    candidate adj_k8 "N3 and P3 in one finger, nfet feedback leg 2 x, TD as adj_didn2a" \
        -n3 {1 0.25} -p3 {1 0.25} -upper {{feedback 2}} -lower $lower2
    candidate adj_k9 "nfet input leg and three N1 in series, TD as adj_didn2a" \
        -n1 {0.42 0.25 3} -upper {{input 1}} -lower $lower2
    candidate adj_k11 "TU as adj_ui2s, TD as adj_didn2a with two P1 in series" \
        -n1 {0.42 0.25 2} -upper {{input 1}} -p1 {0.55 0.25 2} -lower $lower2
    candidate adj_k12 "nfet input leg and four N1 in series, pfet input leg 2 x and pfet feedback leg 4 x" \
        -n1 {0.42 0.25 4} -upper {{input 1}} -lower {{input 2 0.25 1 1} {nfeedback 4 0.25 1 1}}

    candidate adj_k14 "adj_k10 with N3 in three fingers and three N1 in series" -n3 {3 0.25} \
        -n1 {0.42 0.25 3} -upper {{input 1}} -lower $lower3

    # Islands as they would be drawn (adj_k13 is the chosen stage)
    set nstage {Y N2 nx N3 VPWR N3 nx NL ui NV VGND N1 na1 N1 nx}
    set pstage {dn PF px PF dn PF px P3 VGND P3 px PL di PD VPWR P1 px P2 Y}
    candidate adj_k10 "TU as adj_ui2s, pfet input leg and pfet feedback leg 3 x on one select" \
        -n1 {0.42 0.25 2} -upper {{input 1}} -lower $lower3 \
        -islands [list $nstage {tub NUI VGND ND dn} $pstage {VPWR PUI tub}]
    candidate adj_k10buf "adj_k10 and an output inverter" -cell schmittbufadj \
        -n1 {0.42 0.25 2} -upper {{input 1}} -lower $lower3 \
        -islands [list $nstage {tub NUI VGND NO X} {dn ND VGND} $pstage {X PO VPWR PUI tub}]
    set nstage {Y N2 nx N3 VPWR N3 nx NL ui NV VGND N1 na1 N1 nx N3 VPWR}
    candidate adj_k13 "adj_k10 with N3 in three fingers" -n3 {3 0.25} \
        -n1 {0.42 0.25 2} -upper {{input 1}} -lower $lower3 \
        -islands [list $nstage {tub NUI VGND ND dn} $pstage {VPWR PUI tub}]
    candidate adj_k13buf "adj_k13 and an output inverter" -cell schmittbufadj -n3 {3 0.25} \
        -n1 {0.42 0.25 2} -upper {{input 1}} -lower $lower3 \
        -islands [list $nstage {tub NUI VGND NO X} {dn ND VGND} $pstage {X PO VPWR PUI tub}]
}

# Any of a list of patterns
proc adjustable::matches {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {return 1}
    }
    return 0
}

proc adjustable::main {arguments} {
    variable names
    variable settings
    variable narrow
    variable work
    set only *
    set mismatch ""
    set samples 30
    set sizing::jobs 2
    if {[llength $arguments] % 2} {error "adjustable: options come in pairs: $arguments"}
    foreach {option value} $arguments {
        switch -- $option {
            -only - -mismatch {set [string range $option 1 end] $value}
            -samples {
                if {![string is integer -strict $value] || $value < 1} {error "adjustable: -samples '$value' is no count"}
                set samples $value
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {error "adjustable: -jobs '$value' is no count"}
                set sizing::jobs $value
            }
            default {error "adjustable: no option '$option' (known: -only, -mismatch, -samples, -jobs)"}
        }
    }
    study
    set chosen [lmap name $names {expr {[matches $only $name] ? $name : [continue]}}]
    if {[llength $chosen] == 0} {error "adjustable: no candidate matches '$only'"}
    set sampled [lmap name $chosen {expr {[matches $mismatch $name] ? $name : [continue]}}]
    set started [clock seconds]

    # Decks
    set runs {}
    foreach name $chosen {
        set candidate [dict get $sizing::candidates $name]
        set folder [file join $work $name]
        foreach corner_name $sizing::corners {
            set corner [sizing::corner $corner_name]
            set here [file join $folder hysteresis_$corner_name]
            sizing::write [file join $here deck.sp] [hysteresis_deck $candidate $corner [dict keys $settings]]
            lappend runs [list $name hysteresis $corner_name {} $here]
            lassign [supply_deck $candidate $corner] lines checks
            set here [file join $folder supply_$corner_name]
            sizing::write [file join $here deck.sp] $lines
            lappend runs [list $name supply $corner_name $checks $here]
        }
        if {$name ni $sampled} continue
        set corner [sizing::corner $sizing::mismatch_corner]
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set here [file join $folder mismatch hysteresis_$seed]
            sizing::write [file join $here deck.sp] [hysteresis_deck $candidate $corner [list $narrow] $seed]
            lappend runs [list $name mm_hysteresis $sizing::mismatch_corner {} $here]
            lassign [supply_deck $candidate $corner $seed] lines checks
            set here [file join $folder mismatch supply_$seed]
            sizing::write [file join $here deck.sp] $lines
            lappend runs [list $name mm_supply $sizing::mismatch_corner $checks $here]
        }
    }
    foreach run $runs {
        set folder [lindex $run end]
        file delete [file join $folder run.log] [file join $folder levels.txt]
    }
    puts "adjustable: [llength $runs] decks, $sizing::jobs at a time"
    sizing::run_all [lmap run $runs {lindex $run end}]

    # Figures
    set figures {}
    set missing {}
    foreach run $runs {
        lassign $run name kind corner_name checks folder
        set vdd [dict get [sizing::corner $corner_name] vdd]
        switch -- $kind {
            hysteresis {
                set text [sizing::log_of $folder]
                set crossed [crossed $text [dict keys $settings]]
                foreach setting [dict keys $settings] {
                    if {$setting ni $crossed} {lappend missing "$name $corner_name setting $setting"}
                }
                dict for {key value} [figures $text $vdd $crossed] {
                    dict set figures $name ${key}_$corner_name $value
                }
            }
            supply {
                set lowest [supplies_of $folder $checks]
                dict set figures $name supply_$corner_name [tcl::mathfunc::max {*}[dict values $lowest]]
                dict for {setting value} $lowest {dict set figures $name supply_${setting}_$corner_name $value}
            }
            mm_hysteresis {
                set text [sizing::log_of $folder]
                if {[crossed $text [list $narrow]] eq ""} {
                    lappend missing "$name [file tail $folder]"
                    sizing::append_figure figures $name mm_uncrossed 1
                    continue
                }
                set values [figures $text $vdd [list $narrow]]
                sizing::append_figure figures $name mm_hysteresis [dict get $values hysteresis_$narrow]
            }
            mm_supply {
                sizing::append_figure figures $name mm_supply \
                    [tcl::mathfunc::max {*}[dict values [supplies_of $folder $checks]]]
            }
        }
    }
    report $figures $chosen $samples [join [concat tclsh benches/study/adjustable.tcl $arguments]] \
        [expr {[clock seconds] - $started}]

    # A cell that latches in one setting is a finding, so the report keeps
    # it, but the run still fails.
    if {[llength $missing]} {
        error "adjustable: no threshold crossing in [join $missing {, }]"
    }
}

# A figure to two places, or none where the run found no crossing
proc adjustable::shown {found key {format %.2f}} {
    if {![dict exists $found $key]} {return none}
    return [format $format [dict get $found $key]]
}

# results.csv with every figure, results.md with the summary
proc adjustable::report {figures chosen samples command seconds} {
    variable settings
    variable narrow
    variable work
    set corners $sizing::corners
    set columns {candidate note devices sites}
    foreach corner $corners {lappend columns hyst_$corner up_$corner down_$corner}
    foreach corner $corners {lappend columns supply_${corner}_mv}
    lappend columns mm_hyst_min mm_hyst_median mm_hyst_max mm_hyst_under_15 mm_supply_max_mv
    set details {}
    foreach corner $corners {
        foreach setting [dict keys $settings] {lappend details vtp_${setting}_$corner vtm_${setting}_$corner}
        foreach setting [dict keys $settings] {lappend details hysteresis_${setting}_$corner}
        foreach setting [dict keys $settings] {lappend details supply_${setting}_$corner}
    }
    set rows {}
    foreach name $chosen {
        set candidate [dict get $sizing::candidates $name]
        set found [dict get $figures $name]
        set row [dict create candidate $name note [dict get $candidate note] \
            devices [device_count $candidate] sites [sizing::sites $candidate]]
        foreach corner $corners {
            dict set row hyst_$corner [shown $found hysteresis_${narrow}_$corner]
            dict set row up_$corner [shown $found upper_$corner]
            dict set row down_$corner [shown $found lower_$corner]
            dict set row supply_${corner}_mv [dict get $found supply_$corner]
        }
        if {[dict exists $found mm_supply]} {
            set values [expr {[dict exists $found mm_hysteresis] ? [dict get $found mm_hysteresis] : {}}]
            set uncrossed [expr {[dict exists $found mm_uncrossed] ? [llength [dict get $found mm_uncrossed]] : 0}]
            if {[llength $values]} {
                lassign [sizing::spread $values] low middle high
                dict set row mm_hyst_min [format %.2f $low]
                dict set row mm_hyst_median [format %.2f $middle]
                dict set row mm_hyst_max [format %.2f $high]
            }
            dict set row mm_hyst_under_15 [expr {$uncrossed + [llength [lmap value $values {expr {$value < 15 ? 1 : [continue]}}]]}]
            dict set row mm_supply_max_mv [tcl::mathfunc::max {*}[dict get $found mm_supply]]
        }
        foreach key $details {
            if {[string match supply_* $key]} {
                dict set row $key [dict get $found $key]
            } else {
                dict set row $key [shown $found $key %.6g]
            }
        }
        lappend rows $row
    }
    set commit [string trim [exec git -C $::root describe --always --dirty --abbrev=7]]
    set all [concat $columns $details]
    set csv [list "# Generated by $command on $commit, mismatch seeds 1 to $samples" [join $all ,]]
    set markdown [list "Generated by \`$command\` on $commit in $seconds s." "" \
        "| [join $columns { | }] |" "|[string repeat ---| [llength $columns]]"]
    foreach row $rows {
        # expr would turn 0.10 into 0.1, so the fields go through if
        set fields [lmap column $all {
            if {[dict exists $row $column]} {dict get $row $column} else {string cat}
        }]
        lappend csv [join [lmap field $fields {
            if {[string match {*[, ]*} $field]} {string cat \" $field \"} else {set field}
        }] ,]
        lappend markdown "| [join [lrange $fields 0 [llength $columns]-1] { | }] |"
    }
    sizing::write [file join $work results.csv] $csv
    sizing::write [file join $work results.md] $markdown
    puts [join $markdown \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "adjustable: PDK_ROOT is not set"
        exit 1
    }
    if {[catch {adjustable::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
