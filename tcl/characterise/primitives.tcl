# Usage: tclsh tcl/characterise/primitives.tcl OUT, after tcl/draw/extract.tcl has
# written build/primitives/extracted/CELL.spice for every primitive.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl characterise iv.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh tcl/characterise/primitives.tcl OUT"
    exit 2
}
set out [file normalize [lindex $argv 0]]
set run [file join $out run]
file delete -force $run
file mkdir $run
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set extracted [file join $root build primitives extracted]

# Each primitive is set against a bare model of the same W, L and fingers.
# Four fingers are given as m=4, because W=4 nf=4 selects a bin whose
# parameters the model check refuses.
set primitives {
    twindle_pr__nfet_ref   n nfet_01v8     {W=0.6 L=0.2 nf=1}
    twindle_pr__nfet_4f    n nfet_01v8     {W=1 L=0.15 nf=1 m=4}
    twindle_pr__pfet_4f    p pfet_01v8     {W=1 L=0.15 nf=1 m=4}
    twindle_pr__pfethvt_4f p pfet_01v8_hvt {W=1 L=0.15 nf=1 m=4}
}
set corners {tt 25 ss 25}
set step 0.01
set top 1.8
set points [expr {round($top / $step) + 1}]
set family_gates {0.6 0.9 1.2 1.5 1.8}

# One circuit per corner
foreach {corner temperature} $corners {
    set deck [open [file join $run $corner.cir] w]
    puts $deck "* Twindle primitives at $corner"
    puts $deck ".lib \"$models\" $corner"
    puts $deck ".option gmin=1e-15 abstol=1e-15"
    puts $deck ".temp $temperature"
    puts $deck "Vdn dn 0 $top"
    puts $deck "Vgn gn 0 0"
    puts $deck "Vdp dp 0 -$top"
    puts $deck "Vgp gp 0 0"
    foreach {cell polarity model size} $primitives {
        set netlist [file join $extracted $cell.spice]
        if {![file exists $netlist]} {
            puts stderr "primitives: no extracted netlist $netlist"
            exit 1
        }
        puts $deck ".include \"$netlist\""
        puts $deck "Vx_$cell d$polarity x_$cell 0"
        puts $deck "Xx_$cell x_$cell g$polarity 0 0 $cell"
        puts $deck "Vm_$cell d$polarity m_$cell 0"
        puts $deck "Xm_$cell m_$cell g$polarity 0 0 sky130_fd_pr__$model $size"
    }
    puts $deck ".end"
    close $deck
}

# ngspice session
set session [open [file join $run session.sp] w]
puts $session "* Twindle primitives, one ngspice session"
puts $session ".control"
puts $session "set num_threads=1"
puts $session "set wr_singlescale"
foreach {corner temperature} $corners {
    puts $session "source [file join $run $corner.cir]"
    foreach polarity {n p} sign {"" -} {
        set senses {}
        foreach {cell cell_polarity model size} $primitives {
            if {$cell_polarity ne $polarity} continue
            lappend senses "i(Vx_$cell)" "i(Vm_$cell)"
        }
        puts $session "dc Vg$polarity 0 $sign$top $sign$step"
        puts $session "wrdata [file join $run $corner.$polarity.vgs] [join $senses]"
        puts $session "dc Vd$polarity 0 $sign$top $sign$step Vg$polarity $sign[lindex $family_gates 0] $sign$top ${sign}0.3"
        puts $session "wrdata [file join $run $corner.$polarity.vds] [join $senses]"
    }
}
puts $session "quit"
puts $session ".endc"
puts $session ".end"
close $session

# ngspice writes its model checks into the folder it runs in.
set log [file join $run session.log]
set here [pwd]
cd $run
set failed [catch {exec ngspice -b session.sp > $log 2>@1} message]
cd $here
if {$failed} {
    puts stderr "primitives: ngspice failed ($message); see $log"
    exit 1
}

# ngspice goes on after an aborted analysis, and wrdata then writes the
# previous plot again, so the log decides.
set channel [open $log r]
set text [read $channel]
close $channel
foreach pattern {{simulation(s) aborted} {Fatal error} {Error:} {singular matrix}} {
    if {[string first $pattern $text] >= 0} {
        puts stderr "primitives: ngspice reported '$pattern'; see $log"
        exit 1
    }
}

# Figures
set rows {}
foreach {corner temperature} $corners {
    foreach polarity {n p} {
        set cells {}
        foreach {cell cell_polarity model size} $primitives {
            if {$cell_polarity eq $polarity} {lappend cells $cell}
        }
        set columns [expr {1 + 2 * [llength $cells]}]
        set sweep [iv::read_table [file join $run $corner.$polarity.vgs] $columns $points]
        set family [iv::read_table [file join $run $corner.$polarity.vds] $columns \
            [expr {$points * [llength $family_gates]}]]
        set gates [iv::column $sweep 0]
        set index 1
        foreach cell $cells {
            set current [iv::column $sweep $index]
            set reference [iv::column $sweep [expr {$index + 1}]]
            set slope [iv::least_slope $gates $current]
            set model_slope [iv::least_slope $gates $reference]
            set on [expr {abs([lindex $current end])}]
            set model_on [expr {abs([lindex $reference end])}]
            set on_error [expr {100.0 * ($on - $model_on) / $model_on}]
            set sweep_error [iv::largest_difference $current $reference 1e-6]
            set family_error [iv::largest_difference [iv::column $family $index] \
                [iv::column $family [expr {$index + 1}]] 1e-6]
            lappend rows [list $cell $corner \
                [format %.3f $slope] [format %.3f $model_slope] [format %.3f [expr {$slope - $model_slope}]] \
                [format %.4f [expr {$on * 1e6}]] [format %.4f [expr {$model_on * 1e6}]] \
                [format %.4f $on_error] [format %.4f $sweep_error] [format %.4f $family_error]]
            incr index 2
        }
    }
}

# CSV and report
set header {primitive corner ss_mv_dec model_ss_mv_dec ss_vs_model_mv_dec id_on_ua model_id_on_ua id_error_pct vgs_error_pct family_error_pct}
set csv [open [file join $out primitives.csv] w]
puts $csv "# Generated by tclsh tcl/characterise/primitives.tcl (make primitives); do not edit"
puts $csv [join $header ,]
foreach row $rows {puts $csv [join $row ,]}
close $csv

set report [open [file join $out primitives.md] w]
puts $report "<!-- Generated by tclsh tcl/characterise/primitives.tcl (make primitives); do not edit -->"
puts $report "# Primitives against the model"
puts $report ""
puts $report "Each primitive was extracted with Magic's `extract all` and `ext2spice` (tcl/draw/extract.tcl) and simulated in one ngspice session (build/primitives/run/session.sp), which loads the kit's combined sky130.lib.spice at tt and then at ss as two circuits, both at 25 C with gmin = 1e-15. Each circuit holds every extracted primitive beside a bare model device of the same W, L and finger count. The Id-Vgs sweep runs from 0 to 1.8 V in 10 mV steps at a drain voltage of 1.8 V, and the Id-Vds family runs from 0 to 1.8 V in 10 mV steps with the gate from 0.6 to 1.8 V in 0.3 V steps. pfets are swept with negative voltages and reported in magnitude."
puts $report ""
puts $report "The slope is the least mV per decade between neighbouring points of the Id-Vgs sweep. The on current is taken at a gate and drain voltage of 1.8 V. The last two columns are the largest relative differences from the model wherever the model carries more than 1 uA, over the Id-Vgs sweep and over the family. The same table is in primitives.csv beside this file."
puts $report ""
puts $report "| Primitive | Corner | Slope (mV/dec) | Model slope (mV/dec) | Slope difference (mV/dec) | On current (uA) | Model on current (uA) | On current error (%) | Id-Vgs difference (%) | Family difference (%) |"
puts $report "|---|---|---|---|---|---|---|---|---|---|"
foreach row $rows {puts $report "| [join $row { | }] |"}
close $report
puts "primitives: [llength $rows] rows written to $out"
