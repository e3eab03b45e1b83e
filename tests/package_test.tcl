# Twindle package tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require twindle

# Fresh cell per case
set serial 0
proc fresh {} {
    global serial
    incr serial
    load twindle_test_$serial
}

proc contents {} {
    box values -20um -20um 20um 20um
    select area
    set found [what -list]
    select clear
    return $found
}

# Refused calls paint nothing
proc refused {script pattern} {
    fresh
    set failed [catch {uplevel #0 $script} message]
    if {!$failed} {return "accepted"}
    if {![string match $pattern $message]} {return "wrong message: $message"}
    if {[contents] ne {{} {} {}}} {return "painted: [contents]"}
    return "refused"
}

proc accepted {script} {
    fresh
    if {[catch {uplevel #0 $script} message]} {return "refused: $message"}
    return "accepted"
}

# Grid and width
test width-below-rule {W 0.415 um is below difftap.2} -body {
    refused {twindle::mos {w 0.415}} {*w = 0.415 um is below difftap.2 (0.42 um)*}
} -result refused

test width-off-grid {W 0.418 um is off the grid} -body {
    refused {twindle::mos {w 0.418}} {*off the 5 nm manufacturing grid*0.415 and 0.42*}
} -result refused

test width-at-rule {W 0.42 um is drawn} -body {
    accepted {twindle::mos {w 0.42}}
} -result accepted

test length-below-rule {L 0.145 um is below poly.1a} -body {
    refused {twindle::mos {l 0.145}} {*l = 0.145 um is below poly.1a (0.15 um)*}
} -result refused

test length-at-rule {L 0.15 um is drawn} -body {
    accepted {twindle::mos {l 0.15}}
} -result accepted

test length-off-grid {L 0.152 um is off the grid} -body {
    refused {twindle::mos {l 0.152}} {*off the 5 nm manufacturing grid*}
} -result refused

# Row bands
test n-finger-too-tall {an n finger 5 nm taller than its band} -body {
    refused {twindle::mos {device nfet_01v8 w 0.425 y 0.235 row 1}} {*above the row's n-device band (0.655 um)*}
} -result refused

test n-finger-fits {an n finger as tall as its band} -body {
    accepted {twindle::mos {device nfet_01v8 w 0.42 y 0.235 row 1}}
} -result accepted

test p-finger-too-tall {a p finger 5 nm taller than its band} -body {
    refused {twindle::mos {device pfet_01v8 w 0.56 y 1.25 row 1 gate bottom}} {*above the row's p-device band (1.805 um)*}
} -result refused

test p-finger-fits {a p finger as tall as its band} -body {
    accepted {twindle::mos {device pfet_01v8 w 0.555 y 1.25 row 1 gate bottom}}
} -result accepted

test hvt-in-row {an hvt pfet in a row cell, which carries no hvtp} -body {
    refused {twindle::mos {device pfet_01v8_hvt w 0.42 y 1.25 row 1 gate bottom}} {*pfet_01v8_hvt has no place in a row cell*hvtp.4*0.36 um*}
} -result refused

test hvt-outside-row {an hvt pfet outside the row keeps its own hvtp} -body {
    accepted {twindle::mos {device pfet_01v8_hvt w 0.42 y 1.25 gate bottom}}
} -result accepted

test n-finger-below-band {an n finger 5 nm into the rail keep-out} -body {
    refused {twindle::mos {device nfet_01v8 w 0.42 y 0.23 row 1}} {*below the row's n-device band*}
} -result refused

test gate-contact-short-n {a gate contact 5 nm closer to ndiff than licon.14} -body {
    refused {twindle::mos {device nfet_01v8 w 0.42 y 0.235 gate top gate_y 0.84}} {*below licon.14 (0.19 um)*}
} -result refused

test gate-contact-short-p {a gate contact 5 nm closer to pdiff than licon.9 with psdm.5a} -body {
    refused {twindle::mos {device pfet_01v8 w 0.42 y 1.25 gate bottom gate_y 0.85}} {*below licon.9 with psdm.5a (0.235 um)*}
} -result refused

test contact-band-short-p {the plan's gate-contact band made 5 nm short at pdiff} -body {
    list [catch {twindle::row_check test {pdiff_bottom 1.245}} message] $message
} -match glob -result {1 {*gate contact to pdiff 0.23 um, below licon.9 with psdm.5a (0.235 um)*}}

test contact-band-short-n {the plan's gate-contact band made 5 nm short at ndiff} -body {
    list [catch {twindle::row_check test {ndiff_top 0.66}} message] $message
} -match glob -result {1 {*gate contact to ndiff 0.185 um, below licon.14 (0.19 um)*}}

test tracks-flip {met1 tracks 5 nm off their mirror image} -body {
    list [catch {twindle::row_check test {met1_offset 0.175}} message] $message
} -match glob -result {1 {*met1 tracks off their mirror image*height - 2 * met1_offset (1.69 um) is not a whole number of met1_pitch (0.34 um)}}

test columns-flip {met2 columns 5 nm off their mirror image} -body {
    list [catch {twindle::row_check test {met2_offset 0.235}} message] $message
} -match glob -result {1 {*met2 columns off their mirror image*2 \* met2_offset (0.47 um) is not a whole number of met2_pitch (0.46 um)}}

test columns-site {a site 5 nm wider than the met2 pitch} -body {
    list [catch {twindle::row_check test {site 0.465}} message] $message
} -match glob -result {1 {*met2 columns off their mirror image*because site (0.465 um)*}}

test tracks-on-rail-lines {met1 tracks on the rail lines also flip onto themselves} -body {
    twindle::row_check test {met1_offset 0.34}
} -result {}

test contact-band-plan {the plan's own bands pass every row check} -body {
    twindle::row_check test
} -result {}

test endcap-short {a poly endcap 5 nm short of poly.8} -body {
    refused {twindle::mos {gate none endcap_top 0.125}} {*endcap_top = 0.125 um is below poly.8 (0.13 um)*}
} -result refused

test contact-inset-short {a drain contact 5 nm inside licon.5c} -body {
    refused {twindle::mos {columns {{bottom 0.055} c}}} {*column 0 bottom inset = 0.055 um is below licon.5c (0.06 um)*}
} -result refused

# Names and kits
test unknown-device {a device the kit's row does not use} -body {
    refused {twindle::mos {device nfet_01v8_lvt}} {*device = 'nfet_01v8_lvt' is not one of*}
} -result refused

foreach procname {mos tap via_stack guard_ring wire rail_tie pin row_cell} {
    test wrong-kit-$procname "twindle::$procname refuses the kit nokit" -body {
        refused [list twindle::$procname {kit nokit}] {*draws only for the kit sky130A, not 'nokit'*}
    } -result refused
}

# Missing and garbled parameters
test missing-parameter {a pin with no name} -body {
    refused {twindle::pin {layer li1 box {0 0 0.17 0.33}}} {*needs the parameter 'name'*}
} -result refused

test garbled-dictionary {a parameter list with a key and no value} -body {
    refused {twindle::mos {w}} {*parameters are not a dictionary*}
} -result refused

test garbled-number {a width that is not a number} -body {
    refused {twindle::mos {w 0.42um}} {*w = '0.42um' is not a number in um*}
} -result refused

test unknown-parameter {a misspelt parameter} -body {
    refused {twindle::mos {width 0.42}} {*has no parameter 'width'*}
} -result refused

test garbled-box {a pin box with three numbers} -body {
    refused {twindle::pin {name A layer li1 box {0 0 0.17}}} {*is not a box*}
} -result refused

test zero-fingers {no fingers} -body {
    refused {twindle::mos {nf 0}} {*nf = '0' is not a whole number of at least 1*}
} -result refused

# Taps, vias and frames
test tap-area-short {a ptap below psd.10b} -body {
    refused {twindle::tap {w 0.17 h 0.41}} {*below psd.10b*}
} -result refused

test tap-long-side-short {a tap 5 nm short of licon.7 at both ends} -body {
    refused {twindle::tap {w 0.19 h 0.405}} {*long side = 0.405 um is below licon.1 with licon.7 at both ends (0.41 um)*}
} -result refused

test tap-fits {the row's ptap} -body {
    accepted {twindle::tap {kind ptap w 0.41 h 0.19}}
} -result accepted

test via-narrow {an mcon 5 nm narrower than mcon.1} -body {
    refused {twindle::via_stack {box {0 0 0.165 0.17}}} {*width = 0.165 um is below mcon.1 (0.17 um)*}
} -result refused

test via-fits {a single mcon} -body {
    accepted {twindle::via_stack {box {0 0 0.17 0.17}}}
} -result accepted

test via-met2-narrow {a via1 area 5 nm narrower than via.1a with via.4a} -body {
    refused {twindle::via_stack {top metal2 box {0 0 0.255 0.26}}} {*width = 0.255 um is below via.1a with via.4a on both sides (0.26 um)*}
} -result refused

test via-met2-fits {a single via1 over an mcon} -body {
    accepted {twindle::via_stack {top metal2 box {0 0 0.26 0.26}}}
} -result accepted

test via-metal1-only {a stack from metal1 that stops at metal1} -body {
    refused {twindle::via_stack {bottom metal1 top metal1 box {0 0 0.26 0.26}}} {*from metal1 must reach metal2*}
} -result refused

test via-met1-area {a single mcon grows its metal1 to met1.6} -body {
    fresh
    lassign [dict get [twindle::via_stack {box {0 0 0.17 0.17}}] metal1] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) >= 0.083 - 1e-9}
} -result 1

test via-on-wire {an mcon that lands on a wire takes only its enclosures, met1.5 along x} -body {
    fresh
    dict get [twindle::via_stack {box {0 0 0.17 0.17} area 0}] metal1
} -result {-0.06 -0.03 0.23 0.2}

test via-along-y {a square mcon with its met1.5 enclosure along y} -body {
    fresh
    dict get [twindle::via_stack {box {0 0 0.17 0.17} area 0 along y}] metal1
} -result {-0.03 -0.06 0.2 0.23}

test via-along-garbled {an enclosure direction that is neither x nor y} -body {
    refused {twindle::via_stack {box {0 0 0.17 0.17} along z}} {*along = 'z' is not one of*}
} -result refused

test via-met2-area {a single via1 grows its metal2 to met2.6} -body {
    fresh
    lassign [dict get [twindle::via_stack {top metal2 box {0 0 0.26 0.26}}] metal2] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) >= 0.0676 - 1e-9}
} -result 1

test ring-narrow {a guard ring 5 nm narrower than licon.1 with licon.5a} -body {
    refused {twindle::guard_ring {box {0 0 2 2} width 0.245}} {*width = 0.245 um is below licon.1 with licon.5a on both sides (0.25 um)*}
} -result refused

test ring-fits {a guard ring as narrow as the rules allow} -body {
    accepted {twindle::guard_ring {box {0 0 2 2} width 0.25}}
} -result accepted

test ring-kind {a ring of an unknown tap} -body {
    refused {twindle::guard_ring {kind ndiff box {0 0 2 2}}} {*kind = 'ndiff' is not one of: ptap, ntap*}
} -result refused

test ring-box {a ring around an empty box} -body {
    refused {twindle::guard_ring {box {1 1 1 2}}} {*is empty*}
} -result refused

test ring-ntap-well {an ntap ring brings its nwell} -body {
    fresh
    set ring [twindle::guard_ring {kind ntap box {0 0 2 2} width 0.29}]
    lassign [dict get $ring outer] x1 y1 x2 y2
    list $x1 $y1 [expr {"nwell" in [lindex [contents] 0]}]
} -result {-0.29 -0.29 1}

test frame-no-sites {a frame of no sites} -body {
    list [catch {twindle::row_cell {name twindle_frame sites 0}} message] $message
} -match glob -result {1 {*sites = '0' is not a whole number of at least 1*}}

test frame-no-hvtp {the frame has no hvtp band to ask for} -body {
    list [catch {twindle::row_cell {name twindle_frame sites 1 hvtp 1}} message] $message
} -match glob -result {1 {*row_cell has no parameter 'hvtp'*}}

# Gate contact order
test gate-order {gate contact positions in both orders} -body {
    fresh
    set first [twindle::mos {nf 2 gate_x {0.29 0.72}}]
    fresh
    set second [twindle::mos {nf 2 gate_x {0.72 0.29}}]
    expr {$first eq $second}
} -result 1

test gate-contacts-close {two gate contacts 5 nm closer than licon.2} -body {
    refused {twindle::mos {nf 2 gate_x {0.29 0.625}}} {*closer than licon.2 (0.17 um)*}
} -result refused

# Wires
test wire-narrow {an li1 wire 5 nm narrower than li.1} -body {
    refused {twindle::wire {layer li1 box {0 0 0.165 1}}} {*width = 0.165 um is below li.1 (0.17 um)*}
} -result refused

test wire-fits {an li1 wire as wide as li.1} -body {
    accepted {twindle::wire {layer li1 box {0 0 0.17 1}}}
} -result accepted

test wire-metal1-narrow {a metal1 wire 5 nm narrower than met1.1} -body {
    refused {twindle::wire {layer metal1 box {0 0 1 0.135}}} {*width = 0.135 um is below met1.1 (0.14 um)*}
} -result refused

# Rail ties
test rail-tie-vgnd {a source contact tied down to VGND's line} -body {
    fresh
    dict get [twindle::rail_tie {contact {0.22 0.295 0.39 0.595} rail VGND}] box
} -result {0.22 0 0.39 0.295}

test rail-tie-vpwr {a source contact tied up to VPWR's line} -body {
    fresh
    dict get [twindle::rail_tie {contact {0.22 1.31 0.39 1.745} rail VPWR}] box
} -result {0.22 1.745 0.39 2.04}

test rail-tie-outside {a contact above the row has no way to VPWR} -body {
    refused {twindle::rail_tie {contact {0.22 2.1 0.39 2.27} rail VPWR}} {*does not lie inside the row*}
} -result refused

test rail-tie-rail {a rail the row does not have} -body {
    refused {twindle::rail_tie {contact {0.22 0.295 0.39 0.595} rail VDD}} {*rail = 'VDD' is not one of: VGND, VPWR*}
} -result refused

test rail-tie-narrow {a contact box 5 nm narrower than li.1} -body {
    refused {twindle::rail_tie {contact {0.22 0.295 0.385 0.595} rail VGND}} {*below li.1 (0.17 um)*}
} -result refused

# Gate groups and wide columns
test groups-close {two gate bars 5 nm closer than poly.2} -body {
    refused {twindle::mos {nf 2 groups {a b} gate_x {a 0.415 b 0.845} columns {c {width 0.65} c}}} {*below poly.2 (0.21 um)*}
} -result refused

test groups-fit {two gate bars poly.2 apart} -body {
    accepted {twindle::mos {nf 2 groups {a b} gate_x {a 0.415 b 0.895} columns {c {width 0.65} c}}}
} -result accepted

test groups-each {each group gets its own gate li1} -body {
    fresh
    set groups [dict get [twindle::mos {nf 2 groups {a b} gate_x {a 0.415 b 0.895} columns {c {width 0.65} c}}] groups]
    list [lsort [dict keys $groups]] [dict get $groups a gate_li] [dict get $groups b gate_li]
} -result {{a b} {0.415 0.53 0.585 0.86} {0.895 0.53 1.065 0.86}}

test groups-unmapped {more groups than gate_x maps} -body {
    refused {twindle::mos {nf 2 groups {a b} gate_x {0.415 0.895} columns {c {width 0.65} c}}} {*must map each gate group*}
} -result refused

test column-narrow {an inner column 5 nm narrower than its contact and licon.11} -body {
    refused {twindle::mos {nf 2 columns {c {width 0.275} c}}} {*column 1 width = 0.275 um is below licon.11 on both sides of licon.1 (0.28 um)*}
} -result refused

test column-contact-at {a wide column's contact placed 0.055 um from its left gate} -body {
    fresh
    set columns [dict get [twindle::mos {nf 2 columns {c {width 0.65 at 0.055} c}}] columns]
    dict get [lindex $columns 1] contact
} -result {0.47 0.06 0.64 0.36}

test column-contact-at-gate {a contact offset 5 nm short of licon.11} -body {
    refused {twindle::mos {nf 2 columns {c {width 0.65 at 0.05} c}}} {*column 1 contact offset = 0.05 um is below licon.11 (0.055 um)*}
} -result refused

test column-contact-at-right {a contact placed 5 nm too far right in its column} -body {
    refused {twindle::mos {nf 2 columns {c {width 0.65 at 0.43} c}}} {*column 1 width right of its contact = 0.05 um is below licon.11 (0.055 um)*}
} -result refused

test column-contact-at-edge {an end column takes no contact offset} -body {
    refused {twindle::mos {nf 2 columns {{at 0.055} c c}}} {*column 0 takes at only as an inner column*}
} -result refused

# Pin access
test input-two-tracks {an input that holds an mcon on the tracks at 0.85 and 1.19 um} -body {
    accepted {twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.275}}}
} -result accepted

test input-one-track {an input as tall as its gate contact's li1, one track short} -body {
    refused {twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.095}}} \
        {*input A on li1 reaches 1 met1 track with an mcon (y = 0.85 um), below input_tracks (2)*must run up to y = 1.275 um}
} -result refused

test input-track-short-above {an input 5 nm short of an mcon on the track at 1.19 um} -body {
    refused {twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.27}}} {*below input_tracks (2)*track at y = 1.19 um, the box must run up to y = 1.275 um}
} -result refused

test input-track-short-below {an input 5 nm short of an mcon on the track at 0.51 um} -body {
    refused {twindle::pin {name A layer li1 box {0.095 0.43 0.435 0.935}}} {*below input_tracks (2)*track at y = 0.51 um, the box must start at y = 0.425 um}
} -result refused

test input-tracks-below {an input on the tracks at 0.51 and 0.85 um} -body {
    accepted {twindle::pin {name A layer li1 box {0.095 0.425 0.435 0.935}}}
} -result accepted

test input-tracks-flipped {the same input flipped about the row's middle} -body {
    accepted {twindle::pin {name A layer li1 box {0.095 1.105 0.435 1.615}}}
} -result accepted

test input-narrow {an input 5 nm narrower than an mcon} -body {
    refused {twindle::pin {name A layer li1 box {0.18 0.765 0.345 1.275}}} {*input A width = 0.165 um is below mcon.1 (0.17 um)*}
} -result refused

test input-rail {an input whose second mcon lands within met1.2 of VGND} -body {
    refused {twindle::pin {name A layer li1 box {0.095 0.085 0.435 0.595}}} \
        {*reaches 1 met1 track with an mcon (y = 0.51 um)*landing at y = 0.17 um comes within met1.2 (0.14 um)*}
} -result refused

# A metal1 wire drawn first, then the pin, which must leave the cell as it was
proc refused_beside {wire pin pattern} {
    fresh
    twindle::wire [list layer metal1 box $wire]
    set before [contents]
    if {![catch {twindle::pin $pin} message]} {return "accepted"}
    if {![string match $pattern $message]} {return "wrong message: $message"}
    if {[contents] ne $before} {return "painted: [contents]"}
    return "refused"
}

test input-metal1-close {cell metal1 5 nm inside met1.2 of the landing on the track at 1.19 um} -body {
    refused_beside {0 1.44 1.38 1.65} {name A layer li1 box {0.095 0.765 0.435 1.275}} \
        {*reaches 1 met1 track*landing at y = 1.19 um comes within met1.2 (0.14 um) of a rail or the cell's metal1*}
} -result refused

test input-metal1-clear {cell metal1 met1.2 from the landing on the track at 1.19 um} -body {
    accepted {
        twindle::wire {layer metal1 box {0 1.445 1.38 1.65}}
        twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.275}}
    }
} -result accepted

test input-metal1-beside {cell metal1 that leaves room for a landing at the pin's left end only} -body {
    accepted {
        twindle::wire {layer metal1 box {0.4 0.5 1.38 1.65}}
        twindle::pin {name A layer li1 box {0.06 0.765 0.435 1.275}}
    }
} -result accepted

test input-metal1-beside-short {the same pin 5 nm shorter at its left end} -body {
    refused_beside {0.4 0.5 1.38 1.65} {name A layer li1 box {0.065 0.765 0.435 1.275}} \
        {*reaches 0 met1 tracks*landing at y = 0.85, 1.19 um comes within met1.2*}
} -result refused

test column-missed {an input 5 nm past the met2 column at 0.23 um} -body {
    refused {twindle::pin {name A layer li1 box {0.235 0.765 0.68 1.275}}} \
        {*A spans x = 0.235 to 0.68 um and crosses no met2 column*must run past x = 0.69 um or start before x = 0.23 um}
} -result refused

test column-at-edge {an input that starts on a met2 column} -body {
    refused {twindle::pin {name A layer li1 box {0.23 0.765 0.68 1.275}}} {*crosses no met2 column*}
} -result refused

test column-crossed {an input 5 nm over the met2 column at 0.23 um} -body {
    accepted {twindle::pin {name A layer li1 box {0.225 0.765 0.68 1.275}}}
} -result accepted

test column-output-missed {an output between the met2 columns at 1.15 and 1.61 um} -body {
    refused {twindle::pin {name X layer li1 box {1.405 0.255 1.61 1.78} direction output}} \
        {*X spans x = 1.405 to 1.61 um and crosses no met2 column*must run past x = 1.61 um or start before x = 1.15 um}
} -result refused

test column-output-crossed {an output 5 nm over the met2 column at 1.61 um, on one track} -body {
    accepted {twindle::pin {name X layer li1 box {1.405 0.765 1.615 1.095} direction output}}
} -result accepted

test pin-paints {an li1 pin paints its own box} -body {
    fresh
    twindle::pin {name A layer li1 box {0.095 0.765 0.435 1.275}}
    lindex [contents] 0
} -result locali

# Returned shapes
test returned-shapes {the returned diffusion of a one-finger nfet} -body {
    fresh
    dict get [twindle::mos {w 0.42 l 0.15 x 0.18 y 0.235}] diff
} -result {0.18 0.235 0.86 0.655}

cleanupTests

quit -noprompt
