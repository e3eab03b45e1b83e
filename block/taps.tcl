# Taps in every row, and their check on a DEF

namespace eval taps {}

# OpenROAD's tapcell staggers its taps by row and leaves a row without a tap
# when the row is shorter than the stagger, so we place the taps ourselves.
# Rows alternate between a tap at their first site and one half a pitch in,
# and a row takes one more tap at its end when the last one leaves more than
# the distance uncovered. The taps are FIRM, so the placers leave them alone.
proc taps::place {master_name distance {prefix TAP_}} {
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $master_name]
    if {$master eq "NULL" || $master eq ""} {error "taps: no master $master_name"}
    set limit [expr {round($distance * [$block getDefUnits])}]

    set rows [lsort -integer -index 0 [lmap row [$block getRows] {
        list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] $row
    }]]
    if {[llength $rows] == 0} {error "taps: the block has no rows"}

    set count 0
    set index 0
    foreach entry $rows {
        set row [lindex $entry 2]
        lassign [$row getOrigin] x y
        set step [$row getSpacing]
        set sites [$row getSiteCount]
        if {[$master getWidth] % $step != 0} {
            error "taps: $master_name is [$master getWidth] units wide, not a whole number of $step unit sites"
        }
        set width [expr {[$master getWidth] / $step}]
        set reach [expr {$limit / $step}]
        if {$reach < 1} {error "taps: a distance of $distance um is less than one site of [$row getName]"}
        if {$sites < $width} {error "taps: [$row getName] has $sites sites, too few for $master_name"}

        # Site numbers of the taps
        set positions {}
        for {set site [expr {$index % 2 ? $reach : 0}]} {$site + $width <= $sites} {incr site [expr {2 * $reach}]} {
            lappend positions $site
        }
        if {[llength $positions] == 0} {
            lappend positions [expr {$sites - $width}]
        } elseif {$sites - [lindex $positions end] - $width > $reach} {
            lappend positions [expr {$sites - $width}]
        }

        set number 0
        foreach site $positions {
            set name $prefix${index}_$number
            if {[$block findInst $name] ne "NULL"} {error "taps: the block already has an instance $name"}
            set inst [odb::dbInst_create $block $master $name]
            $inst setOrient [$row getOrient]
            $inst setLocation [expr {$x + $site * $step}] $y
            $inst setPlacementStatus FIRM
            incr number
        }
        incr count $number
        incr index
    }
    puts "taps: placed $count $master_name in [llength $rows] rows"
    return $count
}

# DEF reading. What cannot be read is an error, not an empty result.
proc taps::read_def {path} {
    if {[catch {open $path r} channel]} {error "taps: cannot read $path"}
    set text [read $channel]
    close $channel

    if {![regexp -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text -> units] || $units == 0} {
        error "taps: $path has no UNITS DISTANCE MICRONS line"
    }

    set rows {}
    foreach line [regexp -all -inline -line {^\s*ROW\M.*$} $text] {
        if {![regexp {^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(N|FS|S|FN)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;\s*$} \
                $line -> name x y orient count step]} {
            error "taps: $path: ROW line does not parse: [string trim $line]"
        }
        lappend rows [dict create name $name x $x y $y orient $orient stop [expr {$x + $count * $step}]]
    }
    if {[llength $rows] == 0} {error "taps: $path has no ROW lines"}

    set components [components $text $path]
    return [dict create units $units rows $rows components $components]
}

# The COMPONENTS section, each as {name master placement}, where placement is
# {x y orient} or empty for an unplaced component
proc taps::components {text path} {
    # A non-greedy regexp over a whole DEF is slow in Tcl
    set start [string first "\nCOMPONENTS " $text]
    set stop [expr {$start < 0 ? -1 : [string first "\nEND COMPONENTS" $text $start]}]
    if {$stop < 0 || ![regexp {^\nCOMPONENTS\s+(\d+)\s*;(.*)$} [string range $text $start [expr {$stop - 1}]] \
            -> declared body]} {
        error "taps: $path has no COMPONENTS section"
    }
    set components {}
    foreach entry [split $body ";"] {
        if {[string trim $entry] eq ""} continue
        if {![regexp {^\s*-\s+(\S+)\s+(\S+)(.*)$} $entry -> name master rest]} {
            error "taps: $path: component does not parse: [string trim $entry]"
        }
        set placement {}
        if {[regexp {\+\s+(?:PLACED|FIXED|COVER)\M} $rest]} {
            if {![regexp {\+\s+(?:PLACED|FIXED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|E|W|FN|FS|FE|FW)\M} \
                    $rest -> x y orient]} {
                error "taps: $path: placement of $name does not parse: [string trim $entry]"
            }
            set placement [list $x $y $orient]
        }
        lappend components [list $name $master $placement]
    }
    if {[llength $components] != $declared} {
        error "taps: $path declares $declared components and holds [llength $components]"
    }
    return $components
}

# Which well each edge of a row holds. Rows flip about their rails, so a row
# with its n-well on top (N) shares that well with an FS row above it.
proc taps::wells {orient} {
    if {$orient in {N FN}} {return {bottom p top n}}
    return {bottom n top p}
}

# Twice the largest distance from a point of [start, stop] to the nearest
# of the spans, or "" without a span. Doubling keeps midpoints in whole units.
proc taps::doubled_reach {start stop spans} {
    set spans [lsort -integer -index 0 $spans]
    if {[llength $spans] == 0} {return ""}
    lassign [lindex $spans 0] left covered
    set doubled [expr {max(0, 2 * ($left - $start))}]
    foreach span [lrange $spans 1 end] {
        lassign $span left right
        if {$left > $covered} {set doubled [expr {max($doubled, $left - $covered)}]}
        set covered [expr {max($covered, $right)}]
    }
    return [expr {max($doubled, 2 * ($stop - $covered))}]
}

# Problems with the taps of a DEF. A row must hold a tap, and no point of a
# row may lie farther than limit (um) from a tap of its own row or of the
# neighbour row that shares the well in question. The tap's width and height
# are in um.
proc taps::check_def {path master width height limit} {
    set def [read_def $path]
    set units [dict get $def units]
    set rows [dict get $def rows]
    set width [expr {round($width * $units)}]
    set height [expr {round($height * $units)}]
    set bound [expr {2 * round($limit * $units)}]

    # Taps into their rows
    set problems {}
    set count 0
    set spans [dict create]
    foreach component [dict get $def components] {
        lassign $component name component_master placement
        if {$component_master ne $master} continue
        incr count
        if {$placement eq ""} {
            lappend problems "$name is not placed"
            continue
        }
        lassign $placement x y orient
        set home ""
        foreach row $rows {
            if {$y == [dict get $row y] && $x >= [dict get $row x] && $x + $width <= [dict get $row stop]} {
                set home $row
                break
            }
        }
        if {$home eq ""} {
            lappend problems "$name at ($x $y) sits in no row"
            continue
        }
        if {$orient ne [dict get $home orient]} {
            lappend problems "$name is $orient in [dict get $home name], which is [dict get $home orient]"
        }
        dict lappend spans [dict get $home name] [list $x [expr {$x + $width}]]
    }
    if {$count == 0} {lappend problems "$path places no $master"}

    # Reach per row and well
    set worst 0
    set worst_row ""
    foreach row $rows {
        set name [dict get $row name]
        set own [expr {[dict exists $spans $name] ? [dict get $spans $name] : {}}]
        if {[llength $own] == 0} {
            lappend problems "$name has no tap"
            continue
        }
        set wells [wells [dict get $row orient]]
        foreach {side offset facing} {top 1 bottom bottom -1 top} {
            set well [dict get $wells $side]
            set shared $own
            foreach other $rows {
                if {[dict get $other y] != [dict get $row y] + $offset * $height} continue
                if {[dict get $other x] >= [dict get $row stop] || [dict get $other stop] <= [dict get $row x]} continue
                if {[dict get [wells [dict get $other orient]] $facing] ne $well} continue
                set other_name [dict get $other name]
                if {[dict exists $spans $other_name]} {lappend shared {*}[dict get $spans $other_name]}
            }
            set doubled [doubled_reach [dict get $row x] [dict get $row stop] $shared]
            if {$doubled > $worst} {
                set worst $doubled
                set worst_row $name
            }
            if {$doubled > $bound} {
                lappend problems [format "%s: a point of its %s-well lies %.3f um from the nearest tap, above %s um" \
                    $name $well [expr {$doubled / 2.0 / $units}] $limit]
            }
        }
    }
    return [dict create rows [llength $rows] taps $count worst [expr {$worst / 2.0 / $units}] \
        worst_row $worst_row problems $problems]
}
