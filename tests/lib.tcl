# Readers shared by the test suites

package require json

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Width and height of the one macro in a LEF file
proc lef_size {path} {
    set text [read_text $path]
    set lines [regexp -all -inline -line {^\s*SIZE\M.*$} $text]
    if {[llength $lines] == 0} {error "$path has no SIZE line"}
    if {[llength $lines] > 1} {error "$path has [llength $lines] SIZE lines"}
    set line [lindex $lines 0]
    if {![regexp {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;\s*$} $line -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path: SIZE line does not parse: [string trim $line]"
    }
    return [list $width $height]
}

proc lef_site {path} {
    set text [read_text $path]
    if {![regexp -line {^\s*SITE\s+(\S+)\s*;} $text -> site]} {
        error "$path has no SITE line"
    }
    return $site
}

# The [library] cells list of a signoff configuration
proc config_cells {path} {
    set text [read_text $path]
    if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "$path has no cells list"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $body]
    if {[llength $cells] == 0} {error "$path has an empty cells list"}
    return $cells
}

proc report_figure {path name} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path does not parse as JSON"
    }
    if {![dict exists $report figures $name]} {
        error "$path has no figure $name"
    }
    set value [dict get $report figures $name]
    if {![string is double -strict $value]} {
        error "$path: figure $name = '$value' is not a number"
    }
    return $value
}

# One value of signoff's spec/values.csv, by row and corner
proc spec_value {path row corner} {
    set found {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {$line eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {error "$path: line does not parse: $line"}
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $corner} {
            lappend found [lindex $fields 2]
        }
    }
    if {[llength $found] != 1} {error "$path has [llength $found] values of $row at $corner"}
    set value [lindex $found 0]
    if {![string is double -strict $value]} {error "$path: $row at $corner = '$value' is not a number"}
    return $value
}

# One field of our primitives.csv, by primitive and corner
proc primitive_value {path primitive corner field} {
    set lines [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^(#|$)}]
    set header [split [lindex $lines 0] ,]
    set column [lsearch -exact $header $field]
    if {$column < 0} {error "$path has no column $field"}
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {error "$path: line does not parse: $line"}
        if {[lindex $fields 0] eq $primitive && [lindex $fields 1] eq $corner} {
            lappend found [lindex $fields $column]
        }
    }
    if {[llength $found] != 1} {error "$path has [llength $found] rows of $primitive at $corner"}
    return [lindex $found 0]
}

# The figures of one 'signoff sim' line: BENCH CORNER: name=value, ...
proc sim_figures {text bench corner} {
    set pattern "^$bench $corner: (.*)\$"
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> body]} {lappend found $body}
    }
    if {[llength $found] != 1} {error "no single line of $bench at $corner in the output"}
    set figures {}
    foreach pair [split [lindex $found 0] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "figure does not parse: '$pair'"
        }
        dict set figures $name $value
    }
    return $figures
}

# A copy of signoff/twindle.toml for a study, with one change or none. The
# copy has a name of its own because signoff keeps one run at a time in each
# configuration's folder, and make test runs the whole sign-off beside these.
proc scratch_config {path {pattern ""} {replacement ""}} {
    set text [read_text signoff/twindle.toml]
    if {$pattern ne "" && ![regsub $pattern $text $replacement text]} {
        error "signoff/twindle.toml has nothing that matches $pattern"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One bench at one corner through signoff sim, without mismatch samples. It
# exits non-zero while any row of the configuration stays unmeasured, so the
# bench's own line decides, and without that line the case fails.
proc bench_figures {config bench corner} {
    catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output
    return [sim_figures $output $bench $corner]
}
