# octim standard-cell helpers: a cell frame on the template (rails, wells, boundary, power pins)
# and CMOS stages built from the fet PCell. Load inside Magic after pcells.tcl.
source [file join [file dirname [info script]] .. template template.tcl]

namespace eval octim::sc {
    variable T [octim_template]
}
# rule value in nm (the PCells' table)
proc octim::sc::r {key} { return [octim::pc::r $key] }

# template value in nm
proc octim::sc::t {key} {
    variable T
    return [expr {round([dict get $T $key] * 1000)}]
}

# start a cell `name` of `sites` sites: met1 rails with an li1 stripe under each, the row's nwell,
# the pwell marker for VNB. Returns a ctx dict (name, w, h in nm).
proc octim::sc::begin {name sites} {
    variable T
    set w [expr {$sites * [t site_w]}]
    set h [t height]
    cellname rename (UNNAMED) $name
    load $name
    set rw [expr {[t rail_w] / 2}]
    set lh [expr {[r li_w] / 2}]
    foreach y [list 0 $h] {
        octim::pc::rect metal1 0 [expr {$y - $rw}] $w [expr {$y + $rw}]
        octim::pc::rect locali 0 [expr {$y - $lh}] $w [expr {$y + $lh}]
    }
    # wells run past the side edges as in the kit's cells, so a lone cell keeps diff/tap.8
    set ov [t well_ext]
    octim::pc::rect nwell [expr {-$ov}] [t nwell_y0] [expr {$w + $ov}] [t nwell_y1]
    octim::pc::rect pwell [expr {-$ov}] [expr {-$ov}] [expr {$w + $ov}] [t nwell_y0]
    return [dict create name $name w $w h $h sites $sites]
}

# mcons along a rail's li1 stripe, one on each site centre: every cell's rail mcons then lie on
# one global grid, so two rows sharing a rail (and mirrored cells) put theirs on the same spots
proc octim::sc::rail_mcons {ctx which} {
    set y [expr {$which eq "VGND" ? 0 : [dict get $ctx h]}]
    set hc [expr {[r mcon] / 2}]
    set s [t site_w]
    for {set x [expr {$s / 2}]} {$x < [dict get $ctx w]} {incr x $s} {
        octim::pc::rect mcon [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    }
}

# finish a cell: rail mcons over the whole width, power/ground port labels (VPB/VNB unless the
# cell ties the wells itself), the cell boundary
proc octim::sc::finish {ctx {wells 1}} {
    set w [dict get $ctx w]; set h [dict get $ctx h]
    rail_mcons $ctx VGND
    rail_mcons $ctx VPWR
    set rw [expr {[t rail_w] / 2}]
    octim::pc::pin VGND metal1 0 [expr {-$rw}] $w $rw
    port VGND use ground; port VGND class bidirectional
    octim::pc::pin VPWR metal1 0 [expr {$h - $rw}] $w [expr {$h + $rw}]
    port VPWR use power; port VPWR class bidirectional
    if {$wells} {
        octim::pc::pin VPB nwell 0 [t nwell_y0] $w [t nwell_y1]
        port VPB use power; port VPB class bidirectional
        # (the label keeps clear of the nwell edge and the rail so its port settings land on VNB)
        octim::pc::pin VNB pwell 0 [t rail_w] $w [expr {[t nwell_y0] - [r li_w]}]
        port VNB use ground; port VNB class bidirectional
    }
    # FIXED_BBOX is read in lambda (0.01 um here, magscale 1 2)
    property FIXED_BBOX [format "0 0 %d %d" [expr {$w / 10}] [expr {$h / 10}]]
    box values 0um 0um [format %.3fum [expr {$w / 1000.0}]] [format %.3fum [expr {$h / 1000.0}]]
}

# set the class/direction of the port last made (by name: a box may hold several labels)
proc octim::sc::portdir {dir} {
    port $::octim::pc::lastpin class $dir
    port $::octim::pc::lastpin use signal
}

# smallest x (nm) of a stage's first column so its diffusion keeps half a diffusion space to the
# cell edge
proc octim::sc::first_col {} {
    return [expr {[r licon] / 2 + [r diff_enc_dir] + ([r diff_tap_space] + 1) / 2 / 5 * 5}]
}

# x (nm) of the right edge a stage needs after its last column
proc octim::sc::stage_right {xlast} {
    return [expr {$xlast + [r licon] / 2 + [r diff_enc_dir] + ([r diff_tap_space] + 1) / 2 / 5 * 5}]
}

# a CMOS inverter stage: nf nfet and nf pfet fingers on common gates (one shared gate contact bar
# between the diffusions), sources strapped to the rails, drains joined in met1 column by column.
# s: dict x0 (nm, first column), L (um), nf, wn, wp (um per finger), fn, fp (flavours).
# Returns dict in (gate li1 bar), out (li1 strap of the first nfet drain), outm1 (met1 columns),
# xlast (nm, last column).
proc octim::sc::inverter {ctx s} {
    variable T
    set fn nfet_01v8; set fp pfet_01v8; set rails 1
    dict with s {}
    lassign [dict get $T nmos_zone] nz0 nz1
    lassign [dict get $T pmos_zone] pz0 pz1
    set wnn [octim::pc::nm $wn]; set wpn [octim::pc::nm $wp]
    set ny0 [expr {round($nz1 * 1000) - $wnn}]
    set py0 [expr {round($pz0 * 1000)}]
    if {$ny0 < round($nz0 * 1000)} { octim::pc::bad wn $wn template "leaves the nmos zone $nz0..$nz1" }
    if {$py0 + $wpn > round($pz1 * 1000)} { octim::pc::bad wp $wp template "leaves the pmos zone $pz0..$pz1" }
    set x [expr {$x0 / 1000.0}]
    set n [octim::pc::fet [dict create flavour $fn W $wn L $L nf $nf x $x y [expr {$ny0 / 1000.0}] gate top labels 0]]
    set p [octim::pc::fet [dict create flavour $fp W $wp L $L nf $nf x $x y [expr {$py0 / 1000.0}] gate bottom labels 0 nwell 0]]
    set cols [dict get $n cols]
    set h [expr {[r licon] / 2}]
    set lh [expr {[r li_w] / 2}]
    set H [dict get $ctx h]
    set outm1 {}
    # sources: li1 from the strap (or source bar) to the rail stripe, unless the stage's sources
    # are signals (rails 0, a GDI cell)
    set sx0 [expr {[lindex $cols 0] - $h}]
    set sx1 [expr {[lindex $cols [expr {$nf / 2 * 2}]] + $h}]
    if {!$rails} {
    } elseif {$nf > 1} {
        octim::pc::rect locali $sx0 $lh $sx1 [expr {$ny0 + [r diff_enc] - [r li_enc_dir] - [r li_space]}]
        octim::pc::rect locali $sx0 [expr {$py0 + $wpn - [r diff_enc] + [r li_enc_dir] + [r li_space]}] $sx1 [expr {$H - $lh}]
    } else {
        octim::pc::rect locali $sx0 $lh [expr {$sx0 + [r licon]}] $ny0
        octim::pc::rect locali $sx0 [expr {$py0 + $wpn}] [expr {$sx0 + [r licon]}] [expr {$H - $lh}]
    }
    # drains: mcon on both straps, one met1 column between them
    set ymn [expr {$ny0 + $wnn / 2}]; set ymp [expr {$py0 + $wpn / 2}]
    set e [expr {$h + [r m1_enc]}]; set ed [expr {$h + [r m1_enc_dir]}]
    for {set i 1} {$i < [llength $cols]} {incr i 2} {
        set xc [lindex $cols $i]
        lappend outm1 [octim::pc::rect metal1 [expr {$xc - $e}] [expr {$ymn - $ed}] [expr {$xc + $e}] [expr {$ymp + $ed}]]
        foreach ym [list $ymn $ymp] {
            octim::pc::rect mcon [expr {$xc - $h}] [expr {$ym - $h}] [expr {$xc + $h}] [expr {$ym + $h}]
        }
    }
    set in [lindex [dict get $n pins G] 1]
    set out [lindex [dict get $n pins D] 1]
    return [dict create in $in out $out outm1 $outm1 xlast [lindex $cols end] cols $cols ymn $ymn ymp $ymp \
        nsrc [lindex [dict get $n pins S] 1] psrc [lindex [dict get $p pins S] 1]]
}

# a substrate tap under VGND and a well tap under VPWR, one licon column each, centred at xc (nm),
# both strapped in li1 to the rail stripes
proc octim::sc::rail_taps {ctx xc} {
    set H [dict get $ctx h]
    set hc [expr {[r licon] / 2}]
    set tw [expr {[octim::pc::tap_w] / 2}]
    set lh [expr {[r li_w] / 2}]
    # tap height: one licon with the tap enclosure at both ends, plus one licon space of contact length
    set th [expr {[r licon] * 2 + 2 * [r tap_enc_dir]}]
    set y0 [expr {$lh + [r li_space]}]
    foreach {diff cont ya yb} [list psubstratepdiff psubstratepcontact $y0 [expr {$y0 + $th}] \
                                    nsubstratendiff nsubstratencontact [expr {$H - $y0 - $th}] [expr {$H - $y0}]] {
        octim::pc::rect $diff [expr {$xc - $tw}] $ya [expr {$xc + $tw}] $yb
        set ca [expr {$ya + [r tap_enc_dir]}]; set cb [expr {$yb - [r tap_enc_dir]}]
        if {$diff eq "psubstratepdiff"} {
            octim::pc::rect locali [expr {$xc - $hc}] 0 [expr {$xc + $hc}] [expr {$cb + [r li_enc_dir]}]
        } else {
            octim::pc::rect locali [expr {$xc - $hc}] [expr {$ca - [r li_enc_dir]}] [expr {$xc + $hc}] $H
        }
        octim::pc::rect $cont [expr {$xc - $hc}] $ca [expr {$xc + $hc}] $cb
    }
}

# the transistors of a cell's xschem schematic: dict name -> {flavour W L nf} (W per finger, um).
# The schematic is the truth; layouts take their sizes from here.
# A bad value or a missing symbol is refused with an error naming the file, the device and the
# parameter (errorcode OCTIM SCH file device param).
namespace eval octim::sc { variable symdir [file join [file dirname [file normalize [info script]]] symbols] }
proc octim::sc::sch_devices {sch} {
    set f [open $sch]; set text [read $f]; close $f
    set devs {}
    foreach {- sym props} [regexp -all -inline -line {^C \{[^\}]*symbols/([A-Za-z0-9_]+)\.sym\} [-0-9. ]+\{([^\}]*)\}} $text] {
        set d [dict create flavour $sym]
        foreach kv $props {
            lassign [split $kv =] k v
            if {$k in {name W L nf}} { dict set d $k $v }
        }
        set name [expr {[dict exists $d name] ? [dict get $d name] : "?"}]
        if {![file exists [file join $::octim::sc::symdir $sym.sym]]} {
            sch_error $sch $name symbol "symbols/$sym.sym does not exist (pcells/symbols/)"
        }
        foreach k {name W L nf} {
            if {![dict exists $d $k]} { sch_error $sch $name $k "is missing" }
        }
        foreach k {W L} {
            if {![string is double -strict [dict get $d $k]] || [dict get $d $k] <= 0} {
                sch_error $sch $name $k "$k=[dict get $d $k] is not a positive number"
            }
        }
        if {![string is integer -strict [dict get $d nf]] || [dict get $d nf] < 1} {
            sch_error $sch $name nf "nf=[dict get $d nf] is not an integer >= 1"
        }
        dict set devs $name $d
    }
    if {![dict size $devs]} { sch_error $sch - devices "no transistor found" }
    return $devs
}

# raise a schematic error naming the file, the device and the parameter
proc octim::sc::sch_error {sch dev param msg} {
    return -code error -errorcode [list OCTIM SCH $sch $dev $param] "$sch: device $dev parameter $param: $msg"
}

# stage dict (L nf wn wp fn fp) from the schematic devices named n and p
proc octim::sc::stage_of {devs n p} {
    set dn [dict get $devs $n]; set dp [dict get $devs $p]
    if {[dict get $dn nf] != [dict get $dp nf] || [dict get $dn L] != [dict get $dp L]} {
        octim::pc::bad $n/$p "[dict get $dn nf]/[dict get $dp nf]" stage "needs equal nf and L on common gates"
    }
    return [dict create L [dict get $dn L] nf [dict get $dn nf] wn [dict get $dn W] wp [dict get $dp W] \
                fn [dict get $dn flavour] fp [dict get $dp flavour]]
}

# number of sites a right edge (nm) needs
proc octim::sc::sites_for {xr} {
    return [expr {int(ceil($xr / double([t site_w])))}]
}

# room (nm) an input pin gets left of its stage: the gate li1 bar runs that far over the source
# column, so a router can land an mcon on a met1 track clear of the stage's drain column
proc octim::sc::pin_room {} { return 340 }

# the input pin of a stage whose first column is at x0: its gate bar extended left by pin_room
proc octim::sc::input_pin {st x0} {
    lassign [dict get $st in] gx0 gy0 gx1 gy1
    set r [list [expr {$x0 - [pin_room] - [r licon] / 2}] $gy0 $gx1 $gy1]
    octim::pc::rect locali {*}$r
    return $r
}

# a clock inverter (MN1/MP1 of its schematic): pins A (li1 gate bar), Y (nfet drain li1 strap)
proc octim::sc::clkinv {name devs} {
    set x0 [expr {[first_col] + [pin_room]}]
    set s [dict merge [stage_of $devs MN1 MP1] [dict create x0 $x0]]
    set xl [expr {$x0 + [dict get $s nf] * [octim::pc::col_pitch [dict get $s L]]}]
    set ctx [begin $name [sites_for [stage_right $xl]]]
    set st [inverter $ctx $s]
    octim::pc::pin A locali {*}[input_pin $st $x0]; portdir input
    octim::pc::pin Y locali {*}[dict get $st out]; portdir output
    finish $ctx
    return $ctx
}

# x (nm) of the stage after one of s1 that starts at x1 (one diffusion space plus a landing for
# the link between them)
proc octim::sc::buffer_x2 {x1 s1} {
    set xl1 [expr {$x1 + [dict get $s1 nf] * [octim::pc::col_pitch [dict get $s1 L]]}]
    set x2 [expr {$xl1 + 2 * ([r licon] / 2 + [r diff_enc_dir]) + [r diff_tap_space] + [r li_space]}]
    return [expr {($x2 + 4) / 5 * 5}]
}

# right edge (nm) a chain of stages starting at x1 needs
proc octim::sc::chain_right {x1 stages} {
    foreach s [lrange $stages 0 end-1] { set x1 [buffer_x2 $x1 $s] }
    set s [lindex $stages end]
    return [stage_right [expr {$x1 + [dict get $s nf] * [octim::pc::col_pitch [dict get $s L]]}]]
}

# right edge (nm) a two-stage buffer starting at x1 needs
proc octim::sc::buffer_right {x1 s1 s2} { return [chain_right $x1 [list $s1 $s2]] }

# inverter stages from x1, each linked to the next: drain column (met1) -> mcon on the next gate
# bar extended left. Returns the list of stage dicts.
proc octim::sc::chain {ctx x1 stages} {
    set out {}
    set prev {}
    foreach s $stages {
        set st [inverter $ctx [dict merge $s [dict create x0 $x1]]]
        if {$prev ne ""} {
            lassign [dict get $st in] gx0 gy0 gx1 gy1
            set mc [expr {$x1 - [r licon] / 2 - [r diff_enc_dir] - [r mcon] / 2 - 20}]
            set hc [expr {[r mcon] / 2}]
            octim::pc::rect locali [expr {$mc - $hc}] $gy0 $gx0 $gy1
            set ym [expr {($gy0 + $gy1) / 2}]
            set xd [lindex [lindex [dict get $prev outm1] end] 0]
            octim::pc::rect metal1 $xd [expr {$ym - $hc - [r m1_enc]}] [expr {$mc + $hc + [r m1_enc_dir]}] [expr {$ym + $hc + [r m1_enc]}]
            octim::pc::rect mcon [expr {$mc - $hc}] [expr {$ym - $hc}] [expr {$mc + $hc}] [expr {$ym + $hc}]
        }
        lappend out $st
        set prev $st
        set x1 [buffer_x2 $x1 $s]
    }
    return $out
}

# two inverter stages s1 -> s2 from x1 (see chain). Returns dict st1 st2.
proc octim::sc::buffer {ctx x1 s1 s2} {
    lassign [chain $ctx $x1 [list $s1 $s2]] st1 st2
    return [dict create st1 $st1 st2 $st2]
}

# a clock buffer: inverter MN1/MP1 into inverter MN2/MP2 of its schematic; pins A, X
proc octim::sc::clkbuf {name devs} {
    set s1 [stage_of $devs MN1 MP1]
    set s2 [stage_of $devs MN2 MP2]
    set x0 [expr {[first_col] + [pin_room]}]
    set ctx [begin $name [sites_for [buffer_right $x0 $s1 $s2]]]
    set b [buffer $ctx $x0 $s1 $s2]
    octim::pc::pin A locali {*}[input_pin [dict get $b st1] $x0]; portdir input
    octim::pc::pin X locali {*}[dict get $b st2 out]; portdir output
    finish $ctx
    return $ctx
}

# ---- routing helpers (nm) -------------------------------------------------------------------
# a Manhattan wire from (x0,y0) to (x1,y1) on a metal, half width hw, ends extended by hw
proc octim::sc::wire {layer x0 y0 x1 y1 {hw 115}} {
    octim::pc::rect $layer [expr {min($x0, $x1) - $hw}] [expr {min($y0, $y1) - $hw}] \
        [expr {max($x0, $x1) + $hw}] [expr {max($y0, $y1) + $hw}]
}

# an L-shaped wire: along x first, then along y
proc octim::sc::wire_xy {layer x0 y0 x1 y1 {hw 115}} {
    wire $layer $x0 $y0 $x1 $y0 $hw
    wire $layer $x1 $y0 $x1 $y1 $hw
}

# a cut stack centred at (x, y) from li1 (an mcon on li1 already there) up to met1 or met2,
# with metal pads that meet the one-direction enclosures all round
# (narrow 1: the pads take their longer enclosure along y only, to pass close to a neighbour in x)
proc octim::sc::via {x y to {narrow 0}} {
    set h [expr {[r mcon] / 2}]
    set p1 [expr {$h + [r m1_enc_dir]}]
    if {$to eq "met2"} { set p1 [expr {max($p1, [r via1_draw] / 2 + [r via1_enc_dir])}] }
    set q1 [expr {$narrow ? ($to eq "met2" ? [r via1_draw] / 2 : $h + [r m1_enc]) : $p1}]
    octim::pc::rect metal1 [expr {$x - $q1}] [expr {$y - $p1}] [expr {$x + $q1}] [expr {$y + $p1}]
    if {$to eq "met2"} {
        set p2 [expr {[r via1_draw] / 2 + [r m2_enc_dir]}]
        set q2 [expr {$narrow ? [r via1_draw] / 2 : $p2}]
        octim::pc::rect metal2 [expr {$x - $q2}] [expr {$y - $p2}] [expr {$x + $q2}] [expr {$y + $p2}]
        set v [expr {[r via1_draw] / 2}]
        octim::pc::rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    octim::pc::rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a via1 only (met1 to met2) centred at (x, y)
proc octim::sc::via12 {x y} {
    set p [expr {[r via1_draw] / 2 + [r via1_enc_dir]}]
    octim::pc::rect metal1 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    octim::pc::rect metal2 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    set v [expr {[r via1_draw] / 2}]
    octim::pc::rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# tap cell: substrate tap to VGND and well tap to VPWR, no devices
proc octim::sc::tapcell {name} {
    variable T
    set ctx [begin $name [dict get $T tap_sites]]
    rail_taps $ctx [expr {[dict get $ctx w] / 2}]
    finish $ctx 0
    return $ctx
}

# fill cell of n sites: rails and wells only
proc octim::sc::fillcell {name n} {
    set ctx [begin $name $n]
    finish $ctx
    return $ctx
}

# a tie cell: MN1 (S VGND) and MP1 (S VPWR) cross-coupled, each drain driving the other's gate,
# so the output reaches its rail through a transistor. which: hi (pin HI = MP1 drain) or
# lo (pin LO = MN1 drain). The nfet sits left, the pfet one gate-bar space to its right.
proc octim::sc::tie {name devs which} {
    variable T
    set dn [dict get $devs MN1]; set dp [dict get $devs MP1]
    set cpn [octim::pc::col_pitch [dict get $dn L]]
    set xn [first_col]
    # pfet columns start where its gate bar keeps one li1 space to the nfet's
    set xp [expr {$xn + $cpn + 2 * [r li_enc_dir] + [r li_space]}]
    set xp [expr {($xp + 4) / 5 * 5}]
    set xr [stage_right [expr {$xp + [dict get $dp nf] * [octim::pc::col_pitch [dict get $dp L]]}]]
    set ctx [begin $name [sites_for $xr]]
    lassign [dict get $T nmos_zone] nz0 nz1
    lassign [dict get $T pmos_zone] pz0 pz1
    set ny0 [expr {round($nz1 * 1000) - [octim::pc::nm [dict get $dn W]]}]
    set py0 [expr {round($pz0 * 1000)}]
    set n [octim::pc::fet [dict create flavour [dict get $dn flavour] W [dict get $dn W] L [dict get $dn L] nf 1 \
              x [expr {$xn / 1000.0}] y [expr {$ny0 / 1000.0}] gate top labels 0]]
    set p [octim::pc::fet [dict create flavour [dict get $dp flavour] W [dict get $dp W] L [dict get $dp L] nf 1 \
              x [expr {$xp / 1000.0}] y [expr {$py0 / 1000.0}] gate bottom labels 0 nwell 0]]
    set H [dict get $ctx h]; set lh [expr {[r li_w] / 2}]; set h [expr {[r licon] / 2}]
    # sources to the rail stripes
    octim::pc::rect locali [expr {$xn - $h}] $lh [expr {$xn + $h}] $ny0
    set wp [octim::pc::nm [dict get $dp W]]
    octim::pc::rect locali [expr {$xp - $h}] [expr {$py0 + $wp}] [expr {$xp + $h}] [expr {$H - $lh}]
    # mcon + met1 L-route helpers
    set e [expr {$h + [r m1_enc]}]; set ed [expr {$h + [r m1_enc_dir]}]
    lassign [dict get $n pins G] - gn; lassign [dict get $p pins G] - gp
    set yg [expr {([lindex $gn 1] + [lindex $gn 3]) / 2}]
    set gxn [expr {([lindex $gn 0] + [lindex $gn 2]) / 2}]
    set gxp [expr {([lindex $gp 0] + [lindex $gp 2]) / 2}]
    set dxn [lindex [dict get $n cols] 1]; set dxp [lindex [dict get $p cols] 1]
    # net A: nfet drain -> along the nfet's upper diffusion -> up to the pfet gate bar
    set ya [expr {$ny0 + [octim::pc::nm [dict get $dn W]] - [r diff_enc] - $h - 20}]
    # net B: pfet drain -> along the pfet's lower diffusion -> down to the nfet gate bar
    set yb [expr {$py0 + [r diff_enc] + $h + 20}]
    foreach {x0 y0 x1 y1} [list $dxn $ya $gxp $yg  $dxp $yb $gxn $yg] {
        octim::pc::rect metal1 [expr {min($x0, $x1) - $ed}] [expr {$y0 - $e}] [expr {max($x0, $x1) + $ed}] [expr {$y0 + $e}]
        octim::pc::rect metal1 [expr {$x1 - $e}] [expr {min($y0, $y1) - $ed}] [expr {$x1 + $e}] [expr {max($y0, $y1) + $ed}]
        octim::pc::rect mcon [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y0 + $h}]
        octim::pc::rect mcon [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    if {$which eq "hi"} {
        octim::pc::pin HI locali {*}[lindex [dict get $p pins D] 1]; portdir output
    } else {
        octim::pc::pin LO locali {*}[lindex [dict get $n pins D] 1]; portdir output
    }
    finish $ctx
    return $ctx
}

# ---- transmission gates ------------------------------------------------------------------------
# x offset (nm) of a TG pair's select contacts from its outer columns
proc octim::sc::tg_sel_off {} { return 450 }

# a pair of transmission gates on columns c0 (in0), c1 (out), c2 (in1):
#   nfets in0-out (gate selb, contact left) and out-in1 (gate sel, contact right) on the n row,
#   pfets in1-out (gate selb, left) and out-in0 (gate sel, right) on the p row, so each select
#   has its contacts on one side; in0 crosses from n c0 to p c2 in li1 through the channel,
#   in1 from n c2 to p c0 in met2, out joins n c1 and p c1 in met1.
# devs: n0 p0 n1 p1 = device dicts (W L flavour) of in0's nfet/pfet and in1's nfet/pfet.
# Returns dict: in0 in1 (li1 rects), out_x, sel {x yn yp}, selb {x yn yp}, right (nm).
proc octim::sc::tg_pair {ctx c0 n0 p0 n1 p1} {
    variable T
    set cp [octim::pc::col_pitch [dict get $n0 L]]
    set c1 [expr {$c0 + $cp}]; set c2 [expr {$c0 + 2 * $cp}]
    set off [tg_sel_off]
    set ntop [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}]
    # the p row sits one li1 track higher than an inverter's, so li1 can cross the channel
    set pbot [expr {round([lindex [dict get $T pmos_zone] 0] * 1000) + 55}]
    set wn [octim::pc::nm [dict get $n0 W]]; set wp [octim::pc::nm [dict get $p0 W]]
    set yn [expr {($ntop - $wn) / 1000.0}]; set yp [expr {$pbot / 1000.0}]
    set um {{v} {expr {$v / 1000.0}}}
    # n row: in0 -[selb]- out -[sel]- in1
    set a [octim::pc::fet [dict create flavour [dict get $n0 flavour] W [dict get $n0 W] L [dict get $n0 L] \
        x [apply $um $c0] y $yn gate bottom gate_at [apply $um [expr {$c0 - $off}]] labels 0]]
    set b [octim::pc::fet [dict create flavour [dict get $n1 flavour] W [dict get $n1 W] L [dict get $n1 L] \
        x [apply $um $c1] y $yn gate bottom gate_at [apply $um [expr {$c2 + $off}]] labels 0]]
    # p row: in1 -[selb]- out -[sel]- in0
    set c [octim::pc::fet [dict create flavour [dict get $p1 flavour] W [dict get $p1 W] L [dict get $p1 L] \
        x [apply $um $c0] y $yp gate top gate_at [apply $um [expr {$c0 - $off}]] labels 0 nwell 0]]
    set d [octim::pc::fet [dict create flavour [dict get $p0 flavour] W [dict get $p0 W] L [dict get $p0 L] \
        x [apply $um $c1] y $yp gate top gate_at [apply $um [expr {$c2 + $off}]] labels 0 nwell 0]]
    set h [expr {[r licon] / 2}]
    # in0: n c0 up through the channel and across to p c2, in li1
    set ych0 [expr {$ntop - [r diff_enc] + [r li_enc_dir] + [r li_space]}]
    set ych1 [expr {$ych0 + [r li_w]}]
    octim::pc::rect locali [expr {$c0 - $h}] [expr {$ntop - [r diff_enc]}] [expr {$c0 + $h}] $ych1
    octim::pc::rect locali [expr {$c0 - $h}] $ych0 [expr {$c2 + $h}] $ych1
    octim::pc::rect locali [expr {$c2 - $h}] $ych0 [expr {$c2 + $h}] [expr {$pbot + [r diff_enc]}]
    # out: met1 between the two c1 straps
    set ymn [expr {$ntop - $wn + [r licon] / 2 + [r diff_enc]}]
    set ymp [expr {$pbot + $wp - [r licon] / 2 - [r diff_enc]}]
    via $c1 $ymn met1 1; via $c1 $ymp met1 1
    wire metal1 $c1 $ymn $c1 $ymp
    # in1: n c2 -> met2 -> p c0
    set yan [expr {$ntop - $wn / 2}]; set yap [expr {$pbot + $wp / 2}]
    via $c2 $yan met2 1; via $c0 $yap met2 1
    wire_xy metal2 $c2 $yan $c0 $yap
    # selects: one met1 column joining the n and p contacts on each side
    lassign [lindex [dict get $a pins G] 1] - gy0 - gy1; set gyn [expr {($gy0 + $gy1) / 2}]
    lassign [lindex [dict get $c pins G] 1] - gy0 - gy1; set gyp [expr {($gy0 + $gy1) / 2}]
    foreach x [list [expr {$c0 - $off}] [expr {$c2 + $off}]] {
        via $x $gyn met1; via $x $gyp met1
        wire metal1 $x $gyn $x $gyp
    }
    return [dict create in0 [lindex [dict get $a pins S] 1] in1 [lindex [dict get $b pins D] 1] \
        c0 $c0 c1 $c1 c2 $c2 ych [expr {($ych0 + $ych1) / 2}] ymn $ymn ymp $ymp yan $yan yap $yap \
        sel [list [expr {$c2 + $off}] $gyn $gyp] selb [list [expr {$c0 - $off}] $gyn $gyp] \
        right [expr {$c2 + $off + [r licon] / 2 + [r poly_enc]}]]
}

# mux2 from transmission gates: select inverter MN1/MP1, TG pair (MN2/MP2 pass A0, MN3/MP3 pass
# A1), output buffer MN4/MP4 -> MN5/MP5. X = S ? A1 : A0.
proc octim::sc::mux2tg {name devs} {
    set cp [octim::pc::col_pitch 0.15]
    set off [tg_sel_off]
    set sinv [stage_of $devs MN1 MP1]
    set b1 [stage_of $devs MN4 MP4]; set b2 [stage_of $devs MN5 MP5]
    # select inverter, with room on its left for the S landing
    set xs0 [expr {[first_col] + 400}]
    set c0 [expr {$xs0 + 1290}]
    set xb [expr {$c0 + 2 * $cp + 1200}]
    set ctx [begin $name [sites_for [buffer_right $xb $b1 $b2]]]
    set si [inverter $ctx [dict merge $sinv [dict create x0 $xs0]]]
    set tg [tg_pair $ctx $c0 [dict get $devs MN2] [dict get $devs MP2] [dict get $devs MN3] [dict get $devs MP3]]
    set bf [buffer $ctx $xb $b1 $b2]
    set ych [dict get $tg ych]
    # S: select-inverter gate bar, extended left to a met2 landing, up and over to the TGs' sel
    lassign [dict get $si in] gx0 gy0 gx1 gy1
    set gym [expr {($gy0 + $gy1) / 2}]
    set xsl [expr {$xs0 - 330}]
    octim::pc::rect locali [expr {$xsl - [r licon] / 2}] $gy0 $gx0 $gy1
    via $xsl $gym met2
    lassign [dict get $tg sel] sx - syp
    via $sx $syp met2
    wire_xy metal2 $sx $syp $xsl $gym
    # Sb: select-inverter drain column to the TGs' selb column, in met1
    set xd [lindex [dict get $si outm1] 0 0]
    lassign [dict get $tg selb] bx
    wire metal1 [expr {$xd + 115}] $gym $bx $gym
    # m: TG output to the buffer's first gate bar, in met2
    tg_to_buffer $tg $bf $xb
    octim::pc::pin S locali {*}[dict get $si in]; portdir input
    octim::pc::pin A0 locali {*}[dict get $tg in0]; portdir input
    octim::pc::pin A1 locali {*}[dict get $tg in1]; portdir input
    octim::pc::pin X locali {*}[dict get $bf st2 out]; portdir output
    finish $ctx
    return $ctx
}

# y (nm) of the long met2 tracks above the p row (top), below the n row (bottom) and over the
# n row (nrow: clear of the channel and of the n row's via pads)
proc octim::sc::track {which i} {
    set tracks {top {4460 4920 5380} bot {1300 840} nrow {2330}}
    return [lindex [dict get $tracks $which] $i]
}

# a met2 track wire as wide as the via1 pads on it (no notches beside the pads)
proc octim::sc::trackwire {x0 x1 y} {
    wire metal2 $x0 $y $x1 $y [expr {[r via1_draw] / 2 + [r via1_enc_dir]}]
}

# a met1 stub at x from y0 to a met2 track at yt, with the via1 there
proc octim::sc::stub {x y0 yt} {
    wire metal1 $x $y0 $x $yt
    via12 $x $yt
}

# select inverter at x0 with its input landing (li1 -> met1 pad) at x0 - 330 on the gate bar
# extended left; returns the stage dict plus land {x y}
proc octim::sc::sel_inverter {ctx x0 s} {
    set si [inverter $ctx [dict merge $s [dict create x0 $x0]]]
    return [dict merge $si [dict create land [land_left $si $x0]]]
}

# a landing on a stage's gate li1 bar, extended left 330 nm over its source column (first column
# at x0); returns the landing centre {x y}
proc octim::sc::land_left {st x0} {
    lassign [dict get $st in] gx0 gy0 gx1 gy1
    set xl [expr {$x0 - 330}]
    octim::pc::rect locali [expr {$xl - [r licon] / 2}] $gy0 $gx0 $gy1
    return [list $xl [expr {($gy0 + $gy1) / 2}]]
}

# a TG pair's output (met1 column at c1) to a buffer's first gate, in met2 through the channel
proc octim::sc::tg_to_buffer {tg bf xb} {
    lassign [land_left [dict get $bf st1] $xb] xl y
    via $xl $y met2
    via12 [dict get $tg c1] $y
    wire metal2 [dict get $tg c1] $y $xl $y
}

# two three-high clocked inverters sharing their output column, on columns c0 (rail) .. c3 (out)
# .. c6 (rail): from each rail the S0-level enable (contacts moved outward past the rail strap:
# n by off0 / off1n, p by off0 / off1p), the S1-level enable (contacts centred, n below, p above),
# the data gate next to the output (left: contact bar in the channel; right: contact on a second
# row below the n row, its n and p gates joined by poly across the channel).
# d: dict e0l e1l dl dr e1r e0r -> {n p} schematic device names. Returns dict inl inr (li1
# pads), out, ymn, ymp and the contact centres {x y}: e0ln e0lp e1ln e1lp e1rn e1rp e0rn e0rp.
proc octim::sc::ci3_pair {ctx c0 devs d off0 off1n off1p} {
    variable T
    set dv [dict map {k v} $d { list [dict get $devs [lindex $v 0]] [dict get $devs [lindex $v 1]] }]
    set L [dict get [lindex [dict get $dv dl] 0] L]
    set cp [octim::pc::col_pitch $L]
    set c {}
    for {set i 0} {$i < 7} {incr i} { lappend c [expr {$c0 + $i * $cp}] }
    set um {{v} {expr {$v / 1000.0}}}
    set res [dict create]
    # a fet pair's contact centre (from its li1 pad) into res
    set cc {{k f} {
        lassign [lindex [dict get $f pins G] 1] x0 y0 x1 y1
        return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }}
    foreach {k col opt} [list e0l 0 [list gate_at [apply $um [expr {[lindex $c 0] - $off0}]]] e1l 1 {} \
                              e1r 4 {} e0r 5 [list gate_at [apply $um [expr {[lindex $c 6] + $off1n}]]]] {
        lassign [dict get $dv $k] dn dp
        set popt $opt
        if {$k eq "e0r"} { set popt [list gate_at [apply $um [expr {[lindex $c 6] + $off1p}]]] }
        set fn [place $dn [lindex $c $col] n [concat {gate bottom} $opt]]
        set fp [place $dp [lindex $c $col] p [concat {gate top} $popt]]
        dict set res ${k}n [apply $cc n $fn]
        dict set res ${k}p [apply $cc p $fp]
    }
    lassign [dict get $dv dl] dn dp
    set a [place $dn [lindex $c 2] n {gate top}]
    place $dp [lindex $c 2] p {gate bottom}
    dict set res inl [pad_left [lindex [dict get $a pins G] 1]]
    # right data gate: no contact on the fets; poly down to a second contact row below the n row
    # (the S1-level bars sit on the first), and across the channel to the p gate
    lassign [dict get $dv dr] dn dp
    place $dn [lindex $c 3] n {gate none}
    place $dp [lindex $c 3] p {gate none}
    set ntop [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}]
    set ny0 [expr {$ntop - [octim::pc::nm [dict get $dn W]]}]
    set py0 [expr {round([lindex [dict get $T pmos_zone] 0] * 1000)}]
    set gx0 [expr {[lindex $c 3] + [r licon] / 2 + [r licon_gate]}]
    set gx1 [expr {$gx0 + [octim::pc::nm $L]}]
    set gxc [expr {($gx0 + $gx1) / 2}]
    octim::pc::rect poly $gx0 $ntop $gx1 $py0
    set pcsp [expr {max([r pc_diff_space], [r li_enc_dir] - [r diff_enc] + [r li_space])}]
    # first row's poly bottom, then one poly space, then the second row's bar
    set row1 [expr {$ny0 - $pcsp - [r licon] - [r poly_enc_dir]}]
    set pc1 [expr {$row1 - [r poly_space] - [r poly_enc_dir]}]
    set pc0 [expr {$pc1 - [r licon]}]
    set h [expr {[r licon] / 2}]
    octim::pc::rect poly $gx0 [expr {$pc0 - [r poly_enc_dir]}] $gx1 [expr {$ny0 - [r poly_ext]}]
    octim::pc::rect poly [expr {$gxc - $h - [r poly_enc]}] [expr {$pc0 - [r poly_enc_dir]}] \
        [expr {$gxc + $h + [r poly_enc]}] [expr {$pc1 + [r poly_enc_dir]}]
    octim::pc::rect pc [expr {$gxc - $h}] $pc0 [expr {$gxc + $h}] $pc1
    dict set res inr [octim::pc::rect locali [expr {$gxc - $h - [r li_enc_dir]}] $pc0 [expr {$gxc + $h + [r li_enc_dir]}] $pc1]
    # rails
    set lh [expr {[r li_w] / 2}]
    set py1 [expr {$py0 + [octim::pc::nm [dict get $dp W]]}]
    foreach x [list [lindex $c 0] [lindex $c 6]] {
        octim::pc::rect locali [expr {$x - $h}] $lh [expr {$x + $h}] $ny0
        octim::pc::rect locali [expr {$x - $h}] $py1 [expr {$x + $h}] [expr {[dict get $ctx h] - $lh}]
    }
    # output column
    set out [lindex $c 3]
    set ymn [expr {$ny0 + [octim::pc::nm [dict get $dn W]] / 2}]
    set ymp [expr {$py1 - [octim::pc::nm [dict get $dp W]] / 2}]
    via $out $ymn met1 1; via $out $ymp met1 1
    wire metal1 $out $ymn $out $ymp
    return [dict merge $res [dict create out $out ymn $ymn ymp $ymp c $c]]
}

# mux4 in one level: select inverters MN1/MP1 (S0), MN8/MP8 (S1); four three-high clocked
# inverters (ci3_pair: A2/A3 = MN30..35, A0/A1 = MN20..25) onto m; inverters MN9/MP9 ... to X.
# Order: S0 inverter, S1 inverter, pair A2/A3, output stages, pair A0/A1 (m, the one node that
# switches with the data, stays short). S0 rides T1 and S0b B2 over both pairs; S1 goes to pair
# A0/A1's p enables on T2 and pair A2/A3's n enables on a met2 track over the n row; S1b to pair
# A2/A3's p enables on T3 and pair A0/A1's n enables on B1.
proc octim::sc::mux4tg {name devs} {
    set cp [octim::pc::col_pitch 0.15]
    set stages {}
    for {set i 9} {$i < 12 && [dict exists $devs MN$i]} {incr i} { lappend stages [stage_of $devs MN$i MP$i] }
    set xs0 [expr {[first_col] + 400}]
    set xs1 [expr {$xs0 + 1250}]
    set q2 [expr {$xs1 + 1350}]
    set xo [expr {$q2 + 6 * $cp + 1700}]
    set q1 [expr {[chain_right $xo $stages] + 700}]
    set ctx [begin $name [sites_for [expr {$q1 + 6 * $cp + 1235}]]]
    set i0 [sel_inverter $ctx $xs0 [stage_of $devs MN1 MP1]]
    set i1 [sel_inverter $ctx $xs1 [stage_of $devs MN8 MP8]]
    set names {{e0l 0} {e1l 1} {dl 2} {dr 5} {e1r 4} {e0r 3}}
    foreach {g base} {g2 30 g1 20} {
        set d [dict create]
        foreach kv $names { lassign $kv k o; dict set d $k [list MN[expr {$base + $o}] MP[expr {$base + $o}]] }
        set $g [ci3_pair $ctx [expr {$g eq "g2" ? $q2 : $q1}] $devs $d 450 450 900]
    }
    set sts [chain $ctx $xo $stages]
    set T1 [track top 0]; set T2 [track top 1]; set T3 [track top 2]
    set B1 [track bot 0]; set B2 [track bot 1]; set N1 [track nrow 0]
    # a contact of a pair onto a track: via to met1 and a stub; returns its x
    set tostub {{g e t} {
        lassign [dict get $g $e] x y
        octim::sc::via $x $y met1; octim::sc::stub $x $y $t
        return $x
    }}
    # S0 on T1: landing, each pair's left p and right n S0-level contacts
    lassign [dict get $i0 land] lx ly
    via $lx $ly met1; stub $lx $ly $T1
    foreach g [list $g2 $g1] { apply $tostub $g e0lp $T1; set x [apply $tostub $g e0rn $T1] }
    trackwire $lx $x $T1
    # S0b on B2: drain column, each pair's left n and right p S0-level contacts
    set xd [expr {[lindex [dict get $i0 outm1] 0 0] + 115}]
    stub $xd [dict get $i0 ymn] $B2
    foreach g [list $g2 $g1] { apply $tostub $g e0ln $B2; set x [apply $tostub $g e0rp $B2] }
    trackwire $xd $x $B2
    # S1: landing down to N1 (pair A2/A3's n S1-level contacts) and up to T2 (pair A0/A1's p)
    lassign [dict get $i1 land] lx1 ly1
    via $lx1 $ly1 met1; stub $lx1 $ly1 $T2; stub $lx1 $ly1 $N1
    apply $tostub $g2 e1ln $N1; set x [apply $tostub $g2 e1rn $N1]
    trackwire $lx1 $x $N1
    apply $tostub $g1 e1lp $T2; set x [apply $tostub $g1 e1rp $T2]
    trackwire $lx1 $x $T2
    # S1b: drain column down to B1 (pair A0/A1's n contacts) and up to T3 (pair A2/A3's p)
    set xd1 [expr {[lindex [dict get $i1 outm1] 0 0] + 115}]
    stub $xd1 [dict get $i1 ymn] $B1; stub $xd1 [dict get $i1 ymp] $T3
    apply $tostub $g1 e1ln $B1; set x [apply $tostub $g1 e1rn $B1]
    trackwire $xd1 $x $B1
    apply $tostub $g2 e1lp $T3; set x [apply $tostub $g2 e1rp $T3]
    trackwire $xd1 $x $T3
    # m: both output columns and the first output stage's landing between them, in met2
    # through the channel
    lassign [land_left [lindex $sts 0] $xo] ox oy
    via $ox $oy met2
    foreach g [list $g2 $g1] { via12 [dict get $g out] $oy }
    wire metal2 [dict get $g2 out] $oy [dict get $g1 out] $oy
    octim::pc::pin S0 locali {*}[dict get $i0 in]; portdir input
    octim::pc::pin S1 locali {*}[dict get $i1 in]; portdir input
    octim::pc::pin A0 locali {*}[dict get $g1 inl]; portdir input
    octim::pc::pin A1 locali {*}[dict get $g1 inr]; portdir input
    octim::pc::pin A2 locali {*}[dict get $g2 inl]; portdir input
    octim::pc::pin A3 locali {*}[dict get $g2 inr]; portdir input
    octim::pc::pin X locali {*}[dict get [lindex $sts end] out]; portdir output
    finish $ctx
    return $ctx
}

# place one single-finger fet of a schematic device at column x (nm) on the n or p row of an
# inverter (n top at the nmos zone top, p bottom at the pmos zone bottom); extra: fet options
proc octim::sc::place {dev x row extra} {
    variable T
    if {$row eq "n"} {
        set y [expr {[lindex [dict get $T nmos_zone] 1] - [dict get $dev W]}]
    } else {
        set y [lindex [dict get $T pmos_zone] 0]
        dict set extra nwell 0
    }
    return [octim::pc::fet [dict merge [dict create flavour [dict get $dev flavour] W [dict get $dev W] \
        L [dict get $dev L] nf 1 x [expr {$x / 1000.0}] y [format %.3f $y] labels 0] $extra]]
}

# a clocked inverter on columns c0 (rail), c1 (inner), c2 (out), or mirrored (c0 out, c2 rail):
# data gate (common, contact bar in the channel) next to the rail, enable gate (split: n contact
# below, p contact above, moved sideways by noff/poff) next to the output.
# d: dict nd pd ne pe (schematic devices). Returns dict in (li1 bar), out column x, en {x y} n/p.
proc octim::sc::clocked_inv {ctx c0 d mirror noff poff} {
    variable T
    set cp [octim::pc::col_pitch [dict get $d nd L]]
    set c1 [expr {$c0 + $cp}]; set c2 [expr {$c0 + 2 * $cp}]
    set um {{v} {expr {$v / 1000.0}}}
    if {!$mirror} {
        set xd $c0; set xe $c1; set rail $c0; set out $c2
        set gx [expr {$c2 + $noff}]; set gpx [expr {$c2 + $poff}]
    } else {
        set xe $c0; set xd $c1; set rail $c2; set out $c0
        set gx [expr {$c0 - $noff}]; set gpx [expr {$c0 - $poff}]
    }
    set a [place [dict get $d nd] $xd n {gate top}]
    set b [place [dict get $d pd] $xd p {gate bottom}]
    set e [place [dict get $d ne] $xe n [list gate bottom gate_at [apply $um $gx]]]
    set f [place [dict get $d pe] $xe p [list gate top gate_at [apply $um $gpx]]]
    # rails: the rail column's straps to the stripes
    set h [expr {[r licon] / 2}]; set lh [expr {[r li_w] / 2}]
    set ny0 [expr {round([lindex [dict get $T nmos_zone] 1] * 1000) - [octim::pc::nm [dict get $d nd W]]}]
    set py1 [expr {round([lindex [dict get $T pmos_zone] 0] * 1000) + [octim::pc::nm [dict get $d pd W]]}]
    octim::pc::rect locali [expr {$rail - $h}] $lh [expr {$rail + $h}] $ny0
    octim::pc::rect locali [expr {$rail - $h}] $py1 [expr {$rail + $h}] [expr {[dict get $ctx h] - $lh}]
    # output column: n and p straps joined in met1
    set ymn [expr {$ny0 + [octim::pc::nm [dict get $d nd W]] / 2}]
    set ymp [expr {$py1 - [octim::pc::nm [dict get $d pd W]] / 2}]
    via $out $ymn met1 1; via $out $ymp met1 1
    wire metal1 $out $ymn $out $ymp
    lassign [lindex [dict get $e pins G] 1] - g0 - g1; set gyn [expr {($g0 + $g1) / 2}]
    lassign [lindex [dict get $f pins G] 1] - g0 - g1; set gyp [expr {($g0 + $g1) / 2}]
    return [dict create in [lindex [dict get $a pins G] 1] out $out ymn $ymn ymp $ymp \
        en_n [list $gx $gyn] en_p [list $gpx $gyp]]
}

# a channel contact's li1 pad extended left by pin_room (over the channel, clear of the output
# column's met1), so a router lands an mcon on a met1 track; returns the pad
proc octim::sc::pad_left {r} {
    lassign $r x0 y0 x1 y1
    return [octim::pc::rect locali [expr {$x0 - [pin_room]}] $y0 $x1 $y1]
}

# two clocked inverters sharing their output column, on columns c0 (rail) c1 c2 (out) c3 c4 (rail):
# enable gates at the rails (MN3/MP3 left, MN4/MP4 right: split, n contact below, p above, moved
# outward so the rail straps pass), data gates next to the output (MN2/MP2 = A0, MN5/MP5 = A1:
# common gates; A0's contact bar in the channel, A1's below the n row). Returns dict in0 in1 (li1 bars), out
# column x, ymn ymp, e0n e0p e1n e1p {x y} (contact centres). map: pair names -> schematic names.
proc octim::sc::ci_pair {ctx c0 devs off0 off1n off1p {map {}}} {
    variable T
    # the pair's own device names (e0n e0p a0n a0p a1n a1p e1n e1p) for the schematic's
    set names [dict merge {e0n MN3 e0p MP3 a0n MN2 a0p MP2 a1n MN5 a1p MP5 e1n MN4 e1p MP4} $map]
    set devs [dict map {k v} $names { dict get $devs $v }]
    set cp [octim::pc::col_pitch [dict get $devs a0n L]]
    set c {}
    for {set i 0} {$i < 5} {incr i} { lappend c [expr {$c0 + $i * $cp}] }
    set um {{v} {expr {$v / 1000.0}}}
    # gate centre of the gate right of column x
    set e0n [place [dict get $devs e0n] [lindex $c 0] n [list gate bottom gate_at [apply $um [expr {[lindex $c 0] - $off0}]]]]
    set e0p [place [dict get $devs e0p] [lindex $c 0] p [list gate top gate_at [apply $um [expr {[lindex $c 0] - $off0}]]]]
    set a0n [place [dict get $devs a0n] [lindex $c 1] n {gate top}]
    set a0p [place [dict get $devs a0p] [lindex $c 1] p {gate bottom}]
    # A1's contact lies below the n row (two bars in the channel would sit closer than poly.2);
    # its n and p gates are joined by a poly strip across the channel
    set a1n [place [dict get $devs a1n] [lindex $c 2] n {gate bottom}]
    set a1p [place [dict get $devs a1p] [lindex $c 2] p {gate none}]
    set gx0 [expr {[lindex $c 2] + [r licon] / 2 + [r licon_gate]}]
    octim::pc::rect poly $gx0 [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}] \
        [expr {$gx0 + [octim::pc::nm [dict get $devs a1n L]]}] [expr {round([lindex [dict get $T pmos_zone] 0] * 1000)}]
    set e1n [place [dict get $devs e1n] [lindex $c 3] n [list gate bottom gate_at [apply $um [expr {[lindex $c 4] + $off1n}]]]]
    set e1p [place [dict get $devs e1p] [lindex $c 3] p [list gate top gate_at [apply $um [expr {[lindex $c 4] + $off1p}]]]]
    # rail columns to the stripes
    set h [expr {[r licon] / 2}]; set lh [expr {[r li_w] / 2}]
    set ny0 [expr {round([lindex [dict get $T nmos_zone] 1] * 1000) - [octim::pc::nm [dict get $devs a0n W]]}]
    set py1 [expr {round([lindex [dict get $T pmos_zone] 0] * 1000) + [octim::pc::nm [dict get $devs a0p W]]}]
    foreach x [list [lindex $c 0] [lindex $c 4]] {
        octim::pc::rect locali [expr {$x - $h}] $lh [expr {$x + $h}] $ny0
        octim::pc::rect locali [expr {$x - $h}] $py1 [expr {$x + $h}] [expr {[dict get $ctx h] - $lh}]
    }
    # output column: n and p straps joined in met1
    set out [lindex $c 2]
    set ymn [expr {$ny0 + [octim::pc::nm [dict get $devs a0n W]] / 2}]
    set ymp [expr {$py1 - [octim::pc::nm [dict get $devs a0p W]] / 2}]
    via $out $ymn met1 1; via $out $ymp met1 1
    wire metal1 $out $ymn $out $ymp
    set res [dict create in0 [pad_left [lindex [dict get $a0n pins G] 1]] in1 [lindex [dict get $a1n pins G] 1] \
        out $out ymn $ymn ymp $ymp c $c]
    foreach k {e0n e0p e1n e1p} {
        lassign [lindex [dict get [set $k] pins G] 1] x0 y0 x1 y1
        dict set res $k [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
    }
    return $res
}

# mux2 from clocked inverters: select inverter MN1/MP1; CI0 (enable MN3 on Sb / MP3 on S, data
# MN2/MP2 = A0) and CI1 (data MN5/MP5 = A1, enable MN4 on S / MP4 on Sb) drive m (ci_pair);
# inverters MN6/MP6 ... of the schematic give X (= !m through an odd chain). S rides a met2 track
# above the rows, Sb one below; m goes to the first output gate in met2 through the channel.
proc octim::sc::mux2ci {name devs} {
    set cp [octim::pc::col_pitch 0.15]
    set stages {}
    for {set i 6} {[dict exists $devs MN$i]} {incr i} { lappend stages [stage_of $devs MN$i MP$i] }
    set xs0 [expr {[first_col] + 400}]
    set c0 [expr {$xs0 + 1350}]
    set xo [expr {$c0 + 4 * $cp + 1700}]
    set ctx [begin $name [sites_for [chain_right $xo $stages]]]
    set si [sel_inverter $ctx $xs0 [stage_of $devs MN1 MP1]]
    set ci [ci_pair $ctx $c0 $devs 450 450 900]
    set sts [chain $ctx $xo $stages]
    set T1 [track top 0]; set B1 [track bot 0]
    # S: landing, CI0's p enable (above), CI1's n enable (below, a long met1 column up)
    lassign [dict get $si land] lx ly
    via $lx $ly met1; stub $lx $ly $T1
    lassign [dict get $ci e0p] x y; via $x $y met1; stub $x $y $T1
    lassign [dict get $ci e1n] x y; via $x $y met1; stub $x $y $T1
    trackwire $lx $x $T1
    # Sb: the select inverter's drain, CI0's n enable (below), CI1's p enable (a long column down)
    set xd [expr {[lindex [dict get $si outm1] 0 0] + 115}]
    stub $xd [dict get $si ymn] $B1
    lassign [dict get $ci e0n] x y; via $x $y met1; stub $x $y $B1
    lassign [dict get $ci e1p] x y; via $x $y met1; stub $x $y $B1
    trackwire $xd $x $B1
    # m: the output column to the first output stage's landing, in met2 through the channel
    lassign [land_left [lindex $sts 0] $xo] ox oy
    via $ox $oy met2
    via12 [dict get $ci out] $oy
    wire metal2 [dict get $ci out] $oy $ox $oy
    octim::pc::pin S locali {*}[dict get $si in]; portdir input
    octim::pc::pin A0 locali {*}[dict get $ci in0]; portdir input
    octim::pc::pin A1 locali {*}[dict get $ci in1]; portdir input
    octim::pc::pin X locali {*}[dict get [lindex $sts end] out]; portdir output
    finish $ctx
    return $ctx
}

# GDI mux2 (CMOS-compatible, bodies on the rails): pfet MP1 (gate S) passes A0, nfet MN1 (gate S)
# passes A1 onto g = S'.A0 + S.A1, drawn as an inverter whose sources are the data inputs; then
# the swing-restoring inverter MN2/MP2 and the inverters MN3/MP3 ... of the schematic, linked.
proc octim::sc::mux2gdi {name devs} {
    set stages [list [dict merge [stage_of $devs MN1 MP1] [dict create rails 0]]]
    for {set i 2} {[dict exists $devs MN$i]} {incr i} { lappend stages [stage_of $devs MN$i MP$i] }
    set x0 [expr {[first_col] + [pin_room]}]
    set ctx [begin $name [sites_for [chain_right $x0 $stages]]]
    set sts [chain $ctx $x0 $stages]
    set st0 [lindex $sts 0]
    octim::pc::pin S locali {*}[input_pin $st0 $x0]; portdir input
    octim::pc::pin A0 locali {*}[dict get $st0 psrc]; portdir input
    octim::pc::pin A1 locali {*}[dict get $st0 nsrc]; portdir input
    octim::pc::pin X locali {*}[dict get [lindex $sts end] out]; portdir output
    finish $ctx
    return $ctx
}
