# octim mux2i family: the inverting clocked-inverter mux2, Y = !(S ? A1 : A0), drawn on one
# n strip and one p strip of six gates (6 sites at drive 1), then at drives above 1 an inverter
# taper (an even number of inverters, sizes from the schematic). Sourced by cells/build.tcl after stdcell.tcl.
#
# Columns c0..c5 (pitch 0.43 um), gates g1..g5 between them:
#   n:  c0 VGND -[g1 sb]- n0 -[g2 A0]- Y -[g3 A1]- n1 -[g4 S ]- c4 VGND -[g5 S]- c5 sb
#   p:  c0 VPWR -[g1 S ]- p0 -[g2 A0]- Y -[g3 A1]- p1 -[g4 sb]- c4 VPWR -[g5 S]- c5 sb
# g2, g3, g5 are straight poly; g1 and g4 are split (n and p gates on opposite selects). The n
# strip sits 0.54 um below the template's n row so the channel holds two rows of gate contacts:
# row A (next to n) g1n sb and g3 A1, row B (next to p) g1p S and g4p sb; A0's contact lies above
# the p strip, g4n joins g5 in a poly bar below the n strip, contacted under c5.
# Wiring: S = g1p -> met1 down the left edge -> met1 below the n strip -> the bar contact;
# sb = c5 (met1 column) -> met1 row B -> g4p, and c5 -> met2 along the n strip -> g1n (row A);
# Y = met1 column on c2.

namespace eval octim::sc::mux2i {
    # geometry (nm): first column, n strip top, p strip bottom, row A / row B gate-contact centres
    variable G {ntop 2055 pbot 3210 rowA 2350 rowB 2890 xS 140}
}

# geometry value (nm) of the family
proc octim::sc::mux2i::g {key} {
    variable G
    return [dict get $G $key]
}

# one single-finger fet of schematic device dev at column x (nm) on the n or p strip of the core;
# extra: fet options (gate top/bottom/none, gate_at). Returns the PCell's dict.
proc octim::sc::mux2i::dev {dev x row extra} {
    set W [dict get $dev W]
    if {$row eq "n"} {
        set y [expr {[g ntop] - [octim::pc::nm $W]}]
    } else {
        set y [g pbot]
        dict set extra nwell 0
    }
    if {[dict get $dev nf] != 1} {
        octim::pc::bad [dict get $dev name] nf=[dict get $dev nf] mux2i "core devices are single fingers"
    }
    return [octim::pc::fet [dict merge [dict create flavour [dict get $dev flavour] W $W L [dict get $dev L] \
        nf 1 x [expr {$x / 1000.0}] y [expr {$y / 1000.0}] labels 0] $extra]]
}

# x range (nm) of the single gate of a PCell fet dict placed at column x with length L (um)
proc octim::sc::mux2i::gate_x {x L} {
    set g0 [expr {$x + [octim::sc::r licon] / 2 + [octim::sc::r licon_gate]}]
    return [list $g0 [expr {$g0 + [octim::pc::nm $L]}]]
}

# the minimum core (devices MN1..MN5 / MP1..MP5 of the schematic) from x = 0; returns a dict
# with the pins' li1 rects (S A0 A1 Y), the Y column {x ymn ymp} and right (nm, last diffusion edge)
proc octim::sc::mux2i::core {ctx devs} {
    set cp [octim::pc::col_pitch 0.15]
    set c0 [octim::sc::first_col]
    for {set i 0} {$i < 6} {incr i} { set c$i [expr {$c0 + $i * $cp}] }
    foreach n {MN1 MN2 MN3 MN4 MN5 MP1 MP2 MP3 MP4 MP5} {
        if {[octim::pc::nm [dict get $devs $n L]] != [octim::pc::nm 0.15]} {
            octim::pc::bad $n L=[dict get $devs $n L] mux2i "the core's columns are drawn for L 0.15"
        }
    }
    set ntop [g ntop]; set pbot [g pbot]
    set H [dict get $ctx h]
    set h [expr {[octim::sc::r licon] / 2}]; set lh [expr {[octim::sc::r li_w] / 2}]
    # n strip: g1 contact on top (row A), g2 none, g3 top (row A), g4 none, g5 bottom under c5
    set n2 [dev [dict get $devs MN2] $c0 n {gate top}]
    set n3 [dev [dict get $devs MN3] $c1 n {gate none}]
    set n5 [dev [dict get $devs MN5] $c2 n {gate top}]
    set n4 [dev [dict get $devs MN4] $c3 n {gate none}]
    set n1 [dev [dict get $devs MN1] $c4 n [list gate bottom gate_at [expr {$c5 / 1000.0}]]]
    # p strip: g1 bottom (row B), g2 top (A0 above the strip), g3 none, g4 bottom (row B), g5 none
    set p2 [dev [dict get $devs MP2] $c0 p {gate bottom}]
    set p3 [dev [dict get $devs MP3] $c1 p {gate top}]
    set p5 [dev [dict get $devs MP5] $c2 p {gate none}]
    set p4 [dev [dict get $devs MP4] $c3 p {gate bottom}]
    set p1 [dev [dict get $devs MP1] $c4 p {gate none}]
    # the PCells' contact rows must be the family's rows A and B (a rule change moves them)
    foreach {d row} [list $n2 rowA $p2 rowB] {
        lassign [lindex [dict get $d pins G] 1] - gy0 - gy1
        if {($gy0 + $gy1) / 2 != [g $row]} {
            octim::pc::bad $row [expr {($gy0 + $gy1) / 2}] mux2i "gate contact row moved from [g $row]"
        }
    }
    # straight gates g2, g3, g5: poly across the channel
    set pe [octim::sc::r poly_ext]
    foreach {x nd} [list $c1 $n3 $c2 $n5 $c4 $n1] {
        lassign [gate_x $x 0.15] gx0 gx1
        octim::pc::rect poly $gx0 [expr {$ntop + $pe - 10}] $gx1 [expr {$pbot - $pe + 10}]
    }
    # g4n down into g5's contact bar below the n strip
    lassign [gate_x $c3 0.15] gx0 gx1
    lassign [gate_x $c4 0.15] - hx1
    set wn4 [octim::pc::nm [dict get $devs MN4 W]]
    lassign [lindex [dict get $n1 pins G] 1] - pcy0 - pcy1
    set ybar0 [expr {$pcy0 - [octim::sc::r poly_enc_dir]}]
    set ybar1 [expr {$pcy1 + [octim::sc::r poly_enc_dir]}]
    octim::pc::rect poly $gx0 $ybar0 $gx1 [expr {$ntop - $wn4}]
    octim::pc::rect poly $gx0 $ybar0 $hx1 $ybar1
    # rails: c0 and c4 straps to the stripes
    set ny0 [expr {$ntop - max([octim::pc::nm [dict get $devs MN2 W]], [octim::pc::nm [dict get $devs MN4 W]], [octim::pc::nm [dict get $devs MN1 W]])}]
    set py1 [expr {$pbot + max([octim::pc::nm [dict get $devs MP2 W]], [octim::pc::nm [dict get $devs MP4 W]], [octim::pc::nm [dict get $devs MP1 W]])}]
    foreach x [list $c0 $c4] {
        octim::pc::rect locali [expr {$x - $h}] $lh [expr {$x + $h}] $ny0
        octim::pc::rect locali [expr {$x - $h}] $py1 [expr {$x + $h}] [expr {$H - $lh}]
    }
    # Y (c2) and sb (c5): n and p straps joined by a met1 column
    set ymn [expr {$ntop - [octim::pc::nm [dict get $devs MN3 W]] / 2}]
    set ymp [expr {$pbot + [octim::pc::nm [dict get $devs MP1 W]] / 2}]
    foreach x [list $c2 $c5] {
        octim::sc::via $x $ymn met1 1; octim::sc::via $x $ymp met1 1
        octim::sc::wire metal1 $x $ymn $x $ymp
    }
    # sb: c5 -> met1 along row B -> g4p's contact
    lassign [gate_x $c3 0.15] gx0 gx1
    set g4 [expr {($gx0 + $gx1) / 2}]
    octim::sc::via $g4 [g rowB] met1
    octim::sc::wire metal1 $g4 [g rowB] $c5 [g rowB]
    # sb: c5 -> via1 -> met2 along the n strip -> up to g1n's contact (row A)
    lassign [gate_x $c0 0.15] gx0 gx1
    set g1 [expr {($gx0 + $gx1) / 2}]
    octim::sc::via12 $c5 $ymn
    octim::sc::via $g1 [g rowA] met2 1
    octim::sc::wire metal2 $g1 [g rowA] $g1 $ymn
    octim::sc::wire metal2 $g1 $ymn $c5 $ymn
    # S: g1p's contact (row B) -> met1 left to the edge column -> down -> right below the n strip
    # -> the g4n/g5 bar contact under c5 (min-width met1 on the edge column, clear of a neighbour)
    set xS [g xS]
    set yb [expr {($pcy0 + $pcy1) / 2}]
    set w2 [expr {[octim::sc::r m1_w] / 2}]
    octim::sc::via $g1 [g rowB] met1
    octim::sc::via $c5 $yb met1
    octim::pc::rect metal1 [expr {$xS - $w2}] [expr {[g rowB] - $w2}] $g1 [expr {[g rowB] + $w2}]
    octim::pc::rect metal1 [expr {$xS - $w2}] [expr {$yb - $w2}] [expr {$xS + $w2}] [expr {[g rowB] + $w2}]
    octim::pc::rect metal1 [expr {$xS - $w2}] [expr {$yb - $w2}] $c5 [expr {$yb + $w2}]
    # A1: its row-A contact's li1 run on to the right, so a router's mcon keeps clear of Y's column
    set a1 [lindex [dict get $n5 pins G] 1]
    lassign $a1 ax0 ay0 ax1 ay1
    set a1 [octim::pc::rect locali $ax0 $ay0 [expr {$ax1 + 180}] $ay1]
    set yx [list $c2 $ymn $ymp]
    return [dict create S [lindex [dict get $p2 pins G] 1] A0 [lindex [dict get $p3 pins G] 1] A1 $a1 \
        Y [lindex [dict get $n5 pins S] 1] ycol $yx \
        right [expr {$c5 + $h + [octim::sc::r diff_enc_dir]}] c5 $c5]
}

# a mux2i cell: the core alone at drive 1 (pin Y on the core), else the core's output m through
# the inverters MN6/MP6, MN7/MP7 ... of the schematic, linked (pin Y on the last)
proc octim::sc::mux2i {name devs} {
    set taper [dict exists $devs MN6]
    if {$taper} {
        set stages {}
        for {set i 6} {[dict exists $devs MN$i]} {incr i} { lappend stages [stage_of $devs MN$i MP$i] }
        # first inverter column: its gate landing (330 left, li1 and met1 pads) keeps one li1 and
        # one met1 space from the core's c5 column
        set x1 [expr {[first_col] + 5 * [octim::pc::col_pitch 0.15] + 790}]
        set ctx [begin $name [sites_for [chain_right $x1 $stages]]]
    } else {
        set ctx [begin $name [sites_for [stage_right [expr {[first_col] + 5 * [octim::pc::col_pitch 0.15]}]]]]
    }
    set co [mux2i::core $ctx $devs]
    octim::pc::pin S locali {*}[dict get $co S]; portdir input
    octim::pc::pin A0 locali {*}[dict get $co A0]; portdir input
    octim::pc::pin A1 locali {*}[dict get $co A1]; portdir input
    if {$taper} {
        set sts [chain $ctx $x1 $stages]
        # m: Y column -> via1 -> met2 along the template's gate-bar track -> the first gate
        lassign [land_left [lindex $sts 0] $x1] lx ly
        lassign [dict get $co ycol] yx
        via $lx $ly met2
        via12 $yx $ly
        wire metal2 $yx $ly $lx $ly
        octim::pc::pin Y locali {*}[dict get [lindex $sts end] out]; portdir output
    } else {
        octim::pc::pin Y locali {*}[dict get $co Y]; portdir output
    }
    finish $ctx
    return $ctx
}
