# twindle__dff_1: positive-edge master-slave flip-flop on 21 sites

twindle::row_cell {name twindle__dff_1 sites 21}

# Each latch is a transmission gate and a clocked feedback inverter. The
# gate's pfet and the feedback's clocked nfet take the same clock and share
# one poly column. The gate's nfet then sits left of it over a wide p column,
# and the feedback's clocked pfet right of it over a wide n column, because
# the single row of gate contacts keeps every two bars of other nets 0.48 um
# apart. The storage node is the n column left of the shared gate and the p
# column right of it, joined on li1.
#
# Metal1 runs in four lanes, each 0.34 um from the next, so that two mcons on
# neighbouring lanes must stand 0.26 um apart in x. clk_n takes the lane at
# 0.85 um and clk_p the one at 1.19 um across both latches, which is why D and
# CLK reach the tracks at 0.51 and 1.53 um through a strip of li1 in a wide
# supply column. The lanes at 0.51 and 1.53 um carry the latch outputs.

# Contacts in the n row sit high and those in the p row low in their
# diffusion, clear of the rail's li1 and of the gate contacts' li1.
set contact_n {li v bottom 0.1 top 0.14}
set contact_p {li v bottom 0.14 top 0.1}
proc column {base args} {
    return [dict merge $base $args]
}
proc relative {contacts x0} {
    return [dict map {group x} $contacts {expr {round(($x - $x0) * 1000) / 1000.0}}]
}

# Main island: ck2 (clk_n to clk_p), the data inverter, the master latch and
# its inverter, the slave latch and its inverter
set x0 0.135
set columns_n [list $contact_n [column $contact_n width 0.43 at 0.055] $contact_n [column $contact_n width 0.295] \
    {contact 0 width 0.91} [column $contact_n width 0.43 at 0.14] $contact_n [column $contact_n width 0.295] \
    {contact 0 width 0.91} [column $contact_n width 0.43 at 0.055] $contact_n]
set columns_p [list $contact_p [column $contact_p width 0.43 at 0.055] [column $contact_p width 0.825 at 0.055] \
    [column $contact_p width 0.43 at 0.14] {contact 0 width 0.23} [column $contact_p width 0.43 at 0.055] \
    [column $contact_p width 0.825 at 0.055] [column $contact_p width 0.43 at 0.14] {contact 0 width 0.23} \
    [column $contact_p width 0.43 at 0.055] $contact_p]

# Gate contacts (left edges). A shared column has the same contact in both
# rows, so its two bars coincide.
set gates {ck2 d tg1 fb1 in1 inv1 tg2 fb2 in2 inv2}
set contacts_n {ck2 0.53 d 1.045 tg1 1.725 fb1 2.205 in1 3.365 inv1 3.96 tg2 4.64 fb2 5.12 in2 6.33 inv2 6.875}
set contacts_p {ck2 0.53 d 1.045 tg1 2.205 fb1 2.885 in1 3.365 inv1 3.96 tg2 5.12 fb2 5.8 in2 6.33 inv2 6.875}
set n [twindle::mos [dict create device nfet_01v8 w 0.42 l 0.25 nf 10 x $x0 y 0.235 row 1 gate top \
    groups $gates gate_x [relative $contacts_n $x0] columns $columns_n]]
set p [twindle::mos [dict create device pfet_01v8 w 0.42 l 0.25 nf 10 x $x0 y 1.385 row 1 gate bottom \
    groups $gates gate_x [relative $contacts_p $x0] columns $columns_p]]

# Second island: ck1 (CLK to clk_n) and the output inverter, sharing VGND
set x1 7.935
set columns_n [list $contact_n [column $contact_n width 0.505 at 0.28] $contact_n]
set columns_p [list $contact_p [column $contact_p width 0.505 at 0.28] $contact_p]
set contacts {ck1 8.36 out 8.84}
set n_out [twindle::mos [dict create device nfet_01v8 w 0.42 l 0.25 nf 2 x $x1 y 0.235 row 1 gate top \
    groups {ck1 out} gate_x [relative $contacts $x1] columns $columns_n]]
set p_out [twindle::mos [dict create device pfet_01v8 w 0.42 l 0.25 nf 2 x $x1 y 1.385 row 1 gate bottom \
    groups {ck1 out} gate_x [relative $contacts $x1] columns $columns_p]]

# Supply columns to the rails
foreach index {1 5 9} {
    twindle::rail_tie [list contact [dict get [lindex [dict get $n columns] $index] contact] rail VGND]
    twindle::rail_tie [list contact [dict get [lindex [dict get $p columns] $index] contact] rail VPWR]
}
twindle::rail_tie [list contact [dict get [lindex [dict get $n_out columns] 1] contact] rail VGND]
twindle::rail_tie [list contact [dict get [lindex [dict get $p_out columns] 1] contact] rail VPWR]

# Drains joined through the band: clk_p, data_n, master_n, slave_n, clk_n
foreach x {0.175 1.385 4.3 7.215 7.975} {
    twindle::wire [list box [list $x 0.255 [expr {$x + 0.17}] 1.785]]
}

# master and slave: the n column joins the p column's li1 as it comes down
# through the band, on li1 across the n row
twindle::wire {box {1.92 0.425 2.715 0.595}}
twindle::wire {box {2.545 0.425 2.715 1.785}}
twindle::wire {box {4.835 0.425 5.87 0.595}}
twindle::wire {box {5.46 0.425 5.63 1.785}}

# Gate contacts down to the lane at 0.51 um (master_n into the master's
# feedback, slave into its inverter) and up to the lane at 1.53 um (master
# into its inverter)
twindle::wire {box {3.365 0.425 3.535 1.095}}
twindle::wire {box {6.875 0.425 7.045 1.095}}
twindle::wire {box {3.96 0.765 4.13 1.615}}

# Gate contacts that take the lane at 1.19 um reach it on li1
foreach x {2.205 4.64 5.8 6.33 8.84} {
    twindle::wire [list box [list $x 1.095 [expr {$x + 0.17}] 1.275]]
}

# Lanes. Their mcons land on the lanes, which meet the area rule.
proc lane {y from to} {
    twindle::wire [list layer metal1 box [list $from [expr {$y - 0.07}] $to [expr {$y + 0.07}]]]
}
proc landing {x y {along x}} {
    twindle::via_stack [list box [list $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]] area 0 along $along]
}

# clk_n at 0.85 um, from ck1 to ck2 and the four clk_n gates. The mcon on
# ck1's drain sits on a stub left of it, clear of CLK's landing at 0.51 um.
twindle::wire {box {7.92 0.765 8.145 0.935}}
lane 0.85 0.47 8.15
foreach x {0.53 1.725 2.885 5.12 7.92} {landing $x 0.85}

# clk_p at 1.19 um, from ck2 to its four gates. Its mcon sits left of the
# column and grows along y, clear of ck2's landing on clk_n.
twindle::wire {box {0.13 1.105 0.345 1.275}}
landing 0.13 1.19 y
lane 1.19 0.1 6.03
foreach x {2.205 4.64 5.8} {landing $x 1.19}

# slave_n at 1.19 um, from the slave's inverter to its feedback and to the
# output inverter
lane 1.19 6.27 9.07
foreach x {6.33 7.215 8.84} {landing $x 1.19}

# master_n at 0.51 um, from its inverter to the master's feedback
lane 0.51 3.305 4.53
foreach x {3.365 4.3} {landing $x 0.51}

# slave at 0.51 um, to the slave's inverter
lane 0.51 5.64 7.105
foreach x {5.7 6.875} {landing $x 0.51}

# master at 1.53 um, to the master's inverter
twindle::wire {box {2.545 1.445 2.97 1.615}}
lane 1.53 2.74 4.19
foreach x {2.8 3.96} {landing $x 1.53}

# D and CLK run down and up their supply columns to the tracks at 0.51 and
# 1.53 um, and cross the met2 columns at 1.15 and 8.51 um. Q crosses the one
# at 9.43 um and keeps every track clear.
twindle::pin {name D layer li1 box {1.045 0.425 1.215 1.615} direction input}
twindle::pin {name CLK layer li1 box {8.36 0.425 8.56 1.615} direction input}
twindle::pin {name Q layer li1 box {9.18 0.255 9.51 1.785} direction output}
