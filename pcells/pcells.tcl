# octim PCells: our own parameterised SKY130 primitives, painted with Magic's kit layers.
# Load inside Magic (sky130A tech):  source pcells/pcells.tcl
# Every proc takes its parameters as a dict; lengths in um. Internally we work in integer nm
# (Magic's grid is 5 nm) so that no rounding creeps into the geometry.
package provide octim::pcells 1.0
source [file join [file dirname [info script]] rules.tcl]

namespace eval octim::pc {
    # flavour -> {polarity, Magic gate type, rule key of the minimum L}
    variable flavours {
        nfet_01v8     {n nfet    l_min}
        nfet_01v8_lvt {n nfetlvt l_min}
        pfet_01v8     {p pfet    l_min}
        pfet_01v8_hvt {p pfethvt l_min}
        pfet_01v8_lvt {p pfetlvt l_min_pfet_lvt}
    }
    # defaults of the fet dict
    variable fet_defaults {
        nf 1 x 0 y 0 gate top tap none guard 0 share none
        nets {D D G G S S B B} labels 1 stack {} nwell 1 gate_at {}
    }
}

# rule value in nm
proc octim::pc::r {key} { return [expr {round([octim::rules::v $key] * 1000)}] }

# um -> nm (integer)
proc octim::pc::nm {v} { return [expr {round($v * 1000.0)}] }

# paint one layer over a rectangle given in nm
proc octim::pc::rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {$x0/1000.0}]] [format %.3fum [expr {$y0/1000.0}]] \
        [format %.3fum [expr {$x1/1000.0}]] [format %.3fum [expr {$y1/1000.0}]]
    paint $layer
    return [list $x0 $y0 $x1 $y1]
}

# put a port label (net name) on a rectangle of a layer; ports make the extracted subcircuit pins
proc octim::pc::pin {name layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {$x0/1000.0}]] [format %.3fum [expr {$y0/1000.0}]] \
        [format %.3fum [expr {$x1/1000.0}]] [format %.3fum [expr {$y1/1000.0}]]
    label $name c $layer
    port make
    set ::octim::pc::lastpin $name
}

# refuse to draw unless Magic has the sky130A technology loaded (without the kit's magicrc the
# paint layers do not exist and nothing would be drawn)
proc octim::pc::tech_loaded {} {
    set t [expr {[catch {tech name} n] ? "" : $n}]
    if {![string match sky130* $t]} {
        bad tech $t tech "is not loaded: start Magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    }
}

# raise a named parameter error (nothing has been painted when this is called)
proc octim::pc::bad {param value rule msg} {
    return -code error -errorcode [list OCTIM PARAM $param $rule] \
        "octim pcell: parameter $param=$value $msg ($rule)"
}

# check a fet dict against the rules; returns the dict with defaults filled in
proc octim::pc::fet_check {p} {
    variable flavours
    variable fet_defaults
    tech_loaded
    foreach k [dict keys $p] {
        if {$k ni [concat flavour W L [dict keys $fet_defaults]]} {
            bad $k [dict get $p $k] key "is not a parameter of fet; known: flavour W L [dict keys $fet_defaults]"
        }
    }
    set p [dict merge $fet_defaults $p]
    foreach k {flavour W L} {
        if {![dict exists $p $k]} { bad $k {} required "is missing" }
    }
    set fl [dict get $p flavour]
    if {![dict exists $flavours $fl]} {
        bad flavour $fl flavour "is unknown; known: [dict keys $flavours]"
    }
    foreach k {W L x y} {
        if {![string is double -strict [dict get $p $k]]} { bad $k [dict get $p $k] number "is not a number" }
    }
    set nf [dict get $p nf]
    if {![string is integer -strict $nf] || $nf < 1} { bad nf $nf nf "must be an integer >= 1" }
    set W [dict get $p W]; set L [dict get $p L]
    foreach {k v} [list nf $nf W $W L $L] {
        if {$v > [octim::rules::max ${k}_max]} { bad $k $v ${k}_max "is above the bound [octim::rules::max ${k}_max] (pcells/rules.tcl)" }
    }
    if {[nm $W] < [r diff_w_min]} {
        bad W $W [octim::rules::name diff_w_min] "is below the minimum [octim::rules::v diff_w_min] um"
    }
    set lkey [lindex [dict get $flavours $fl] 2]
    if {[nm $L] < [r $lkey]} {
        bad L $L [octim::rules::name $lkey] "is below the minimum [octim::rules::v $lkey] um for $fl"
    }
    foreach k {W L x y} {
        if {[nm [dict get $p $k]] % 5 != 0} { bad $k [dict get $p $k] grid "is off the 0.005 um grid" }
    }
    if {[dict get $p gate] ni {top bottom none}} { bad gate [dict get $p gate] gate "must be top, bottom or none" }
    if {[dict get $p tap] ni {none left right both}} { bad tap [dict get $p tap] tap "must be none, left, right or both" }
    if {[dict get $p share] ni {none left right both}} { bad share [dict get $p share] share "must be none, left, right or both" }
    if {[dict get $p guard] ni {0 1}} { bad guard [dict get $p guard] guard "must be 0 or 1" }
    set ga [dict get $p gate_at]
    if {$ga ne "" && (![string is double -strict $ga] || [nm $ga] % 5 != 0)} { bad gate_at $ga grid "must be an x on the 0.005 um grid" }
    if {$ga ne "" && [dict get $p gate] eq "none"} { bad gate_at $ga gate "needs a gate contact (gate top or bottom)" }
    if {[dict get $p nwell] ni {0 1}} { bad nwell [dict get $p nwell] nwell "must be 0 or 1" }
    if {[dict get $p guard] && [dict get $p tap] ne "none"} { bad tap [dict get $p tap] guard "cannot be combined with a guard ring" }
    foreach t {D G S B} {
        if {![dict exists [dict get $p nets] $t]} { bad nets [dict get $p nets] nets "has no net for terminal $t" }
    }
    set st [dict get $p stack]
    if {$st ne ""} {
        if {[dict get $st to] ni {met1 met2}} { bad stack $st stack "to must be met1 or met2" }
        if {[dict get $st term] ni {S D}} { bad stack $st stack "term must be S or D" }
        if {[dict get $st term] eq "D" && $nf > 1} { bad stack $st stack "on D needs nf 1 (the source bar lies beyond the drains)" }
    }
    return $p
}

# column pitch of a fet: contact plus its two gate spacings plus one gate (nm)
proc octim::pc::col_pitch {L} {
    return [expr {[nm $L] + 2 * [r licon_gate] + [r licon]}]
}

# x (um) of the last source/drain column of a fet: place a neighbour there to share it
proc octim::pc::fet_last_col {p} {
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    return [expr {([nm [dict get $p x]] + $nf * [col_pitch [dict get $p L]]) / 1000.0}]
}

# draw a transistor: nf gates sharing diffusion, contacted source/drain columns with li1 straps,
# optional gate contact bar, tap, guard ring and via stack on one terminal.
# Origin (x, y) = centre of the first (source) column, bottom of the diffusion.
# Returns a dict: bbox (nm), cols (x of each column), pins {net {layer rect}}.
proc octim::pc::fet {params} {
    variable flavours
    set p [fet_check $params]
    dict with p {}
    lassign [dict get $flavours $flavour] pol gtype
    set diff [expr {$pol eq "n" ? "ndiffusion" : "pdiffusion"}]
    set dc   [expr {$pol eq "n" ? "ndcontact" : "pdcontact"}]
    set Wn [nm $W]; set Ln [nm $L]; set x0 [nm $x]; set y0 [nm $y]
    set c [r licon]; set h [expr {$c / 2}]
    set cp [col_pitch $L]
    set ncol [expr {$nf + 1}]
    set xs {}
    for {set i 0} {$i < $ncol} {incr i} { lappend xs [expr {$x0 + $i * $cp}] }
    set pins {}
    set bb [list [expr {$x0 - $h - [r diff_enc_dir]}] $y0 [expr {[lindex $xs end] + $h + [r diff_enc_dir]}] [expr {$y0 + $Wn}]]
    # diffusion strip and gates
    rect $diff {*}$bb
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx0 [expr {[lindex $xs $i] + $h + [r licon_gate]}]
        lappend gates [list $gx0 [expr {$gx0 + $Ln}]]
    }
    # gate bar position
    set pcsp [expr {$pol eq "n" ? [r pc_diff_space] : [r pc_pdiff_space]}]
    # the gate li1 bar also keeps one li1 space from the straps' li.5 overhang
    set pcsp [expr {max($pcsp, [r li_enc_dir] - [r diff_enc] + [r li_space])}]
    set gmid0 [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2}]
    set gmid1 [expr {([lindex $gates end 0] + [lindex $gates end 1]) / 2}]
    switch $gate {
        top    { set pcy0 [expr {$y0 + $Wn + $pcsp}]; set pcy1 [expr {$pcy0 + $c}] }
        bottom { set pcy1 [expr {$y0 - $pcsp}];       set pcy0 [expr {$pcy1 - $c}] }
        none   { set pcy0 [expr {$y0 + $Wn + [r poly_ext]}]; set pcy1 [expr {$pcy0 + [r l_min]}] }
    }
    if {$gate eq "none"} {
        set bar [list [lindex $gates 0 0] $pcy0 [lindex $gates end 1] $pcy1]
    } else {
        if {$gate_at eq ""} {
            set pcx0 [expr {min($gmid0 - $h, [lindex $gates 0 0])}]
            set pcx1 [expr {max($gmid1 + $h, [lindex $gates end 1])}]
        } else {
            # contact moved sideways to x = gate_at; the bar runs from the gates to it
            set pcx0 [expr {[nm $gate_at] - $h}]; set pcx1 [expr {[nm $gate_at] + $h}]
        }
        # licon.8a's longer enclosure lies along y so the bar overhangs the gate by little in x
        # (a neighbour sharing the next column keeps poly.2 to it when its gate is on the other side)
        set bar [list [expr {min($pcx0 - [r poly_enc], [lindex $gates 0 0])}] [expr {$pcy0 - [r poly_enc_dir]}] \
                      [expr {max($pcx1 + [r poly_enc], [lindex $gates end 1])}] [expr {$pcy1 + [r poly_enc_dir]}]]
    }
    foreach g $gates {
        lassign $g gx0 gx1
        if {$gate eq "bottom"} {
            rect poly $gx0 [lindex $bar 3] $gx1 [expr {$y0 + $Wn + [r poly_ext]}]
        } else {
            rect poly $gx0 [expr {$y0 - [r poly_ext]}] $gx1 [lindex $bar 1]
        }
        rect $gtype $gx0 $y0 $gx1 [expr {$y0 + $Wn}]
    }
    if {$nf > 1 || $gate ne "none"} { rect poly {*}$bar }
    set bb [bbox_union $bb $bar]
    if {$gate ne "none"} {
        set gli [list [expr {$pcx0 - [r li_enc_dir]}] $pcy0 [expr {$pcx1 + [r li_enc_dir]}] $pcy1]
        rect locali {*}$gli
        rect pc $pcx0 $pcy0 $pcx1 $pcy1
        dict set pins G [list locali $gli]
    } else {
        dict set pins G [list poly [list {*}[lrange [lindex $gates 0] 0 0] [expr {$y0 - [r poly_ext]}] [lindex $gates 0 1] $y0]]
    }
    # source/drain columns: licon + li1 strap; even columns are sources, odd are drains
    set sbar_side [expr {$gate eq "bottom" ? "top" : "bottom"}]
    set ly0 [expr {$y0 + [r diff_enc] - [r li_enc_dir]}]
    set ly1 [expr {$y0 + $Wn - [r diff_enc] + [r li_enc_dir]}]
    set sbar {}
    if {$nf > 1} {
        # li1 bar joining the sources, one li1 space beyond the drain straps
        if {$sbar_side eq "bottom"} {
            set sy1 [expr {$ly0 - [r li_space]}]; set sbar [list [lindex $xs 0] [expr {$sy1 - [r li_w]}] 0 $sy1]
        } else {
            set sy0 [expr {$ly1 + [r li_space]}]; set sbar [list [lindex $xs 0] $sy0 0 [expr {$sy0 + [r li_w]}]]
        }
    }
    set dcols {}
    for {set i 0} {$i < $ncol} {incr i} {
        set xc [lindex $xs $i]
        set s0 $ly0; set s1 $ly1
        if {$i % 2 == 0 && $sbar ne ""} {
            if {$sbar_side eq "bottom"} { set s0 [lindex $sbar 1] } else { set s1 [lindex $sbar 3] }
        }
        set strap [rect locali [expr {$xc - $h}] $s0 [expr {$xc + $h}] $s1]
        rect $dc [expr {$xc - $h}] [expr {$y0 + [r diff_enc]}] [expr {$xc + $h}] [expr {$y0 + $Wn - [r diff_enc]}]
        set bb [bbox_union $bb $strap]
        set term [expr {$i % 2 == 0 ? "S" : "D"}]
        if {$term eq "D"} { lappend dcols $xc }
        if {![dict exists $pins $term]} { dict set pins $term [list locali $strap] }
    }
    if {$sbar ne ""} {
        set lastS [lindex $xs [expr {($ncol - 1) / 2 * 2}]]
        set sbar [lreplace $sbar 0 0 [expr {[lindex $xs 0] - $h}]]
        set sbar [lreplace $sbar 2 2 [expr {$lastS + $h}]]
        rect locali {*}$sbar
        set bb [bbox_union $bb $sbar]
    }
    if {[llength $dcols] > 1} {
        # met1 bar joining the drains through one mcon per drain strap
        set ym [expr {$y0 + $Wn / 2}]
        set e [expr {$h + [r m1_enc]}]; set ed [expr {$h + [r m1_enc_dir]}]
        rect metal1 [expr {[lindex $dcols 0] - $ed}] [expr {$ym - $e}] [expr {[lindex $dcols end] + $ed}] [expr {$ym + $e}]
        foreach xc $dcols { rect mcon [expr {$xc - $h}] [expr {$ym - $h}] [expr {$xc + $h}] [expr {$ym + $h}] }
    }
    # taps beside the device
    set tbox {}
    if {$tap in {left both}} {
        set tx1 [expr {[lindex $bb 0] - [r diff_tap_space]}]
        lappend tbox [tap [dict create pol $pol x0 $tx1 y0 $y0 h $Wn side left]]
    }
    if {$tap in {right both}} {
        set tx0 [expr {[lindex $bb 2] + [r diff_tap_space]}]
        lappend tbox [tap [dict create pol $pol x0 $tx0 y0 $y0 h $Wn side right]]
    }
    foreach t $tbox { set bb [bbox_union $bb $t] }
    if {[llength $tbox]} { dict set pins B [list locali [tap_li [lindex $tbox 0]]] }
    # via stack from a terminal's li1 strap up to met1/met2, one li1 space beyond the device
    if {$stack ne ""} {
        set term [dict get $stack term]
        set xc [expr {$term eq "S" ? [lindex $xs 0] : [lindex $xs 1]}]
        set sz [stack_min_size li1 [dict get $stack to]]
        set half [expr {$sz / 2}]
        if {$gate eq "top"} {
            set sy1 [expr {min($ly0, [lindex $bb 1])}]; set sy0 [expr {$sy1 - $sz}]
        } else {
            set sy0 [expr {max($ly1, [lindex $bb 3])}]; set sy1 [expr {$sy0 + $sz}]
        }
        set sr [list [expr {$xc - $half}] $sy0 [expr {$xc + $half}] $sy1]
        # li1 link from the strap to the stack
        rect locali [expr {$xc - $h}] [expr {min($sy1, $ly0)}] [expr {$xc + $h}] [expr {max($sy0, $ly1)}]
        viastack_nm $sr li1 [dict get $stack to]
        set top [dict get $stack to]
        dict set pins $term [list [expr {$top eq "met1" ? "metal1" : "metal2"}] $sr]
        set bb [bbox_union $bb $sr]
    }
    # guard ring around everything drawn so far
    if {$guard} {
        set m [expr {max([r diff_tap_space], [r li_space], [r pc_pdiff_space], [r m1_space])}]
        set gb [ring [dict create pol $pol box [grow $bb $m]]]
        dict set pins B [list locali [lrange $gb 4 7]]
        set bb [lrange $gb 0 3]
    }
    # nwell around a pfet (and its n-taps / n-ring), unless the caller draws the row's nwell
    if {$pol eq "p" && $nwell} {
        set nw [grow $bb [r nwell_enc]]
        rect nwell {*}$nw
        set bb $nw
    }
    # labels: D G S B carry the nets of the dict; a column shared on the left is the left neighbour's to label
    if {$labels} {
        foreach t {G S D B} {
            if {![dict exists $pins $t]} continue
            if {$t eq "S" && $share in {left both}} continue
            lassign [dict get $pins $t] layer r
            pin [dict get $nets $t] $layer {*}$r
        }
    }
    return [dict create bbox $bb cols $xs pins $pins]
}

# grow a box (nm) by d on every side
proc octim::pc::grow {b d} {
    lassign $b x0 y0 x1 y1
    return [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]]
}

# union of two boxes (nm)
proc octim::pc::bbox_union {a b} {
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                 [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

# tap width (nm): one licon with the directional tap enclosure across it
proc octim::pc::tap_w {} { return [expr {[r licon] + 2 * [r diff_enc_dir]}] }

# a contacted substrate (pol n: p+ tap) or well (pol p: n+ tap) tap column, h high.
# side left: x0 is its right edge; side right: x0 is its left edge. Returns its box (nm).
proc octim::pc::tap {t} {
    dict with t {}
    set w [tap_w]
    if {$side eq "left"} { set tx0 [expr {$x0 - $w}] } else { set tx0 $x0 }
    set tx1 [expr {$tx0 + $w}]
    set tl [expr {$pol eq "n" ? "psubstratepdiff" : "nsubstratendiff"}]
    set tc [expr {$pol eq "n" ? "psubstratepcontact" : "nsubstratencontact"}]
    if {$h < [r licon] + 2 * [r tap_enc_dir]} { bad h $h [octim::rules::name tap_enc_dir] "tap too short for a contact" }
    rect $tl $tx0 $y0 $tx1 [expr {$y0 + $h}]
    set cx [expr {($tx0 + $tx1) / 2}]; set hc [expr {[r licon] / 2}]
    rect locali [expr {$cx - $hc}] [expr {$y0 + [r tap_enc_dir] - [r li_enc_dir]}] [expr {$cx + $hc}] [expr {$y0 + $h - [r tap_enc_dir] + [r li_enc_dir]}]
    rect $tc [expr {$cx - $hc}] [expr {$y0 + [r tap_enc_dir]}] [expr {$cx + $hc}] [expr {$y0 + $h - [r tap_enc_dir]}]
    return [list $tx0 $y0 $tx1 [expr {$y0 + $h}]]
}

# li1 strap rectangle of a tap drawn by octim::pc::tap (box in, li1 box out, nm)
proc octim::pc::tap_li {b} {
    lassign $b x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2}]; set hc [expr {[r licon] / 2}]
    return [list [expr {$cx - $hc}] [expr {$y0 + [r tap_enc_dir] - [r li_enc_dir]}] [expr {$cx + $hc}] [expr {$y1 - [r tap_enc_dir] + [r li_enc_dir]}]]
}

# a contacted guard ring (pol n: p+ ring; pol p: n+ ring) whose inner edge is box.
# Returns {outer box (4) , bottom li1 strip (4)} in nm.
proc octim::pc::ring {g} {
    dict with g {}
    set w [tap_w]
    lassign $box ix0 iy0 ix1 iy1
    set ox0 [expr {$ix0 - $w}]; set oy0 [expr {$iy0 - $w}]; set ox1 [expr {$ix1 + $w}]; set oy1 [expr {$iy1 + $w}]
    set tl [expr {$pol eq "n" ? "psubstratepdiff" : "nsubstratendiff"}]
    set tc [expr {$pol eq "n" ? "psubstratepcontact" : "nsubstratencontact"}]
    set sides [list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
                    [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]]
    foreach s $sides { rect $tl {*}$s; rect locali {*}$s }
    set e [r diff_enc_dir]; set ed [r tap_enc_dir]; set sp [r licon_space]
    # bottom and top contacts run along the ring; side contacts stop one licon space short of them
    rect $tc [expr {$ox0 + $ed}] [expr {$oy0 + $e}] [expr {$ox1 - $ed}] [expr {$iy0 - $e}]
    rect $tc [expr {$ox0 + $ed}] [expr {$iy1 + $e}] [expr {$ox1 - $ed}] [expr {$oy1 - $e}]
    set cy0 [expr {$iy0 - $e + $sp}]; set cy1 [expr {$iy1 + $e - $sp}]
    if {$cy1 - $cy0 >= [r licon]} {
        rect $tc [expr {$ox0 + $e}] $cy0 [expr {$ix0 - $e}] $cy1
        rect $tc [expr {$ix1 + $e}] $cy0 [expr {$ox1 - $e}] $cy1
    }
    return [list $ox0 $oy0 $ox1 $oy1 $ox0 $oy0 $ox1 $iy0]
}

# smallest square (nm) that holds one cut of every level from `from` up to `to`
proc octim::pc::stack_min_size {from to} {
    set s [expr {[r licon] + 2 * [r li_enc_dir]}]
    set s [expr {max($s, [r mcon] + 2 * [r m1_enc_dir])}]
    if {$to eq "met2"} { set s [expr {max($s, [r via1_draw] + 2 * [r via1_enc_dir])}] }
    return [expr {($s + 9) / 10 * 10}]
}

# levels of a via stack, bottom to top
proc octim::pc::stack_levels {} { return {ndiff pdiff poly li1 met1 met2} }

# via stack (public, um): fill rectangle {x0 y0 x1 y1} with the cut arrays from layer `from`
# (ndiff, pdiff, poly, li1, met1) up to `to` (li1, met1, met2) with the kit enclosures
proc octim::pc::viastack {rect from to} {
    set nmr {}
    foreach v $rect {
        if {![string is double -strict $v]} { bad rect $rect number "is not four numbers" }
        lappend nmr [nm $v]
    }
    if {[llength $nmr] != 4} { bad rect $rect number "is not four numbers" }
    return [viastack_nm $nmr $from $to]
}

# via stack in nm (see viastack)
proc octim::pc::viastack_nm {rect from to} {
    set order {ndiff 0 pdiff 0 poly 0 li1 1 met1 2 met2 3}
    if {![dict exists $order $from] || $from eq "met2"} { bad from $from stack "must be one of ndiff pdiff poly li1 met1" }
    if {$to ni {li1 met1 met2}} { bad to $to stack "must be li1, met1 or met2" }
    if {[dict get $order $to] <= [dict get $order $from]} { bad to $to stack "must lie above $from" }
    lassign $rect x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { bad rect $rect stack "is empty" }
    set lo [dict get $order $from]; set hi [dict get $order $to]
    # each level: the cut layer, the enclosure the rectangle gives it, the rule named when too small
    set levels {}
    if {$lo == 0} {
        set cut [dict get {ndiff ndcontact pdiff pdcontact poly pc} $from]
        set base [dict get {ndiff ndiffusion pdiff pdiffusion poly poly} $from]
        lappend levels [list $cut [r li_enc_dir] [r licon] [octim::rules::name licon]]
    }
    if {$lo <= 1 && $hi >= 2} { lappend levels [list mcon [r m1_enc_dir] [r mcon] [octim::rules::name mcon]] }
    if {$lo <= 2 && $hi >= 3} { lappend levels [list via1 [r via1_enc_dir] [r via1_draw] [octim::rules::name via1_draw]] }
    # check every level fits before painting anything more
    foreach l $levels {
        lassign $l cut enc min rule
        if {$x1 - $x0 - 2 * $enc < $min || $y1 - $y0 - 2 * $enc < $min} {
            bad rect [list $x0 $y0 $x1 $y1] $rule "is too small for one $cut cut"
        }
    }
    if {$lo == 0} { rect $base {*}$rect }
    foreach {lay idx} {locali 1 metal1 2 metal2 3} {
        if {$lo <= $idx && $hi >= $idx} { rect $lay {*}$rect }
    }
    foreach l $levels {
        lassign $l cut enc
        rect $cut [expr {$x0 + $enc}] [expr {$y0 + $enc}] [expr {$x1 - $enc}] [expr {$y1 - $enc}]
    }
    return $rect
}
