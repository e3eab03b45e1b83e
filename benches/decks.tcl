# Usage: tclsh benches/decks.tcl DECK ... ?-nominal DECK ...?, as the command of a signoff bench

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        puts stderr "decks: $name is not set; this runs as the command of a signoff bench"
        exit 2
    }
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        puts stderr "decks: cannot read $path"
        exit 2
    }
    set text [read $channel]
    close $channel
    return $text
}

# Decks after -nominal are left out of mismatch samples
set decks {}
set nominal 0
foreach word $argv {
    if {$word eq "-nominal"} {
        set nominal 1
    } else {
        lappend decks $word $nominal
    }
}
if {[llength $decks] == 0} {
    puts stderr "decks: usage: tclsh benches/decks.tcl DECK ... ?-nominal DECK ...?"
    exit 2
}

set root [pwd]
set paths [list \$ROOT $root]
if {[info exists env(PDK_ROOT)]} {
    lappend paths \$PDK_ROOT $env(PDK_ROOT)
}
set folder $env(SIGNOFF_DIR)
set header [read_file $env(SIGNOFF_HEADER)]
set parameters [regexp -all -inline -line {^\.param\s.*$} $header]
set sample [expr {$env(SIGNOFF_SEED) ne ""}]
set figures [dict create]
set status 0

# Each deck is a circuit of its own, so that a transient of one carries none
# of another's devices. The first runs as run.sp, as signoff names a deck's
# run, and every figure printed so far is a parameter of the decks after it.
foreach {deck nominal_only} $decks {
    set name [expr {$deck eq [lindex $decks 0] ? "run" : [file rootname [file tail $deck]]}]
    if {$nominal_only && $sample} {
        puts "decks: $name is left out of mismatch samples"
        continue
    }

    # Title and .end are the runner's. Every file that a deck includes is
    # looked for first, so that a missing netlist is named in the message.
    set body {}
    foreach line [lrange [split [read_file $deck] \n] 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        if {[string first \$PDK_ROOT $line] >= 0 && ![info exists env(PDK_ROOT)]} {
            puts stderr "decks: $deck names \$PDK_ROOT, which is not set"
            exit 2
        }
        set line [string map $paths $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && ![file isfile [file join $folder $path]]} {
            puts stderr "decks: $deck includes $path, which is not there"
            exit 2
        }
        lappend body $line
    }

    # The last .param wins, so the header's and the figures so far come after
    # the deck's own defaults. As signoff does, spare parameters follow them,
    # because ngspice loses one of the last parameters defined twice.
    set lines [list "* $name at $env(SIGNOFF_CORNER)" [string trimright $header \n] ".include \"$env(SIGNOFF_NETLIST)\"" \
        {*}$body {*}$parameters]
    dict for {figure value} $figures {
        lappend lines ".param $figure=$value"
    }
    set spares {}
    for {set number 0} {$number < 100} {incr number} {
        lappend spares decks_spare$number=0
    }
    lappend lines ".param [join $spares]" ".end"
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # stdbuf keeps a message on stderr from landing inside a printed number
    set log [file join $folder $name.log]
    cd $folder
    set failed [catch {exec stdbuf -oL ngspice -b $name.sp >& $log}]
    cd $root
    set output [read_file $log]
    puts -nonewline $output
    flush stdout
    if {$failed} {
        puts "decks: ngspice ended $name.sp with an error"
        set status 1
        break
    }
    foreach {- figure value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $output] {
        dict set figures $figure $value
    }
}
exit $status
