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

# mcons along a rail's li1 stripe between x0 and x1 (nm), one mcon pitch apart
proc octim::sc::rail_mcons {ctx which x0 x1} {
    set y [expr {$which eq "VGND" ? 0 : [dict get $ctx h]}]
    set hc [expr {[r mcon] / 2}]
    set pitch [expr {[r mcon] + [r mcon_space]}]
    for {set x [expr {$x0 + $hc}]} {$x + $hc <= $x1} {incr x $pitch} {
        octim::pc::rect mcon [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]
    }
}

# finish a cell: rail mcons over the whole width, power/ground port labels (VPB/VNB unless the
# cell ties the wells itself), the cell boundary
proc octim::sc::finish {ctx {wells 1}} {
    set w [dict get $ctx w]; set h [dict get $ctx h]
    set m [expr {[r mcon_space] / 2}]
    rail_mcons $ctx VGND $m [expr {$w - $m}]
    rail_mcons $ctx VPWR $m [expr {$w - $m}]
    set rw [expr {[t rail_w] / 2}]
    octim::pc::pin VGND metal1 0 [expr {-$rw}] $w $rw
    port use ground; port class bidirectional
    octim::pc::pin VPWR metal1 0 [expr {$h - $rw}] $w [expr {$h + $rw}]
    port use power; port class bidirectional
    if {$wells} {
        octim::pc::pin VPB nwell 0 [t nwell_y0] $w [t nwell_y1]
        port use power; port class bidirectional
        octim::pc::pin VNB pwell 0 0 $w [t nwell_y0]
        port use ground; port class bidirectional
    }
    # FIXED_BBOX is read in lambda (0.01 um here, magscale 1 2)
    property FIXED_BBOX [format "0 0 %d %d" [expr {$w / 10}] [expr {$h / 10}]]
    box values 0um 0um [format %.3fum [expr {$w / 1000.0}]] [format %.3fum [expr {$h / 1000.0}]]
}

# set the class/direction of the port last made
proc octim::sc::portdir {dir} {
    port class $dir
    port use signal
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
    set fn nfet_01v8; set fp pfet_01v8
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
    # sources: li1 from the strap (or source bar) to the rail stripe
    set sx0 [expr {[lindex $cols 0] - $h}]
    set sx1 [expr {[lindex $cols [expr {$nf / 2 * 2}]] + $h}]
    if {$nf > 1} {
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
    return [dict create in $in out $out outm1 $outm1 xlast [lindex $cols end] cols $cols ymn $ymn ymp $ymp]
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
proc octim::sc::sch_devices {sch} {
    set f [open $sch]; set text [read $f]; close $f
    set devs {}
    foreach {- sym props} [regexp -all -inline -line {^C \{[^\}]*symbols/([a-z0-9_]+)\.sym\} [-0-9. ]+\{([^\}]*)\}} $text] {
        set d [dict create flavour $sym]
        foreach kv $props {
            lassign [split $kv =] k v
            if {$k in {name W L nf}} { dict set d $k $v }
        }
        dict set devs [dict get $d name] $d
    }
    return $devs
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

# a clock inverter (MN1/MP1 of its schematic): pins A (li1 gate bar), Y (nfet drain li1 strap)
proc octim::sc::clkinv {name devs} {
    set s [dict merge [stage_of $devs MN1 MP1] [dict create x0 [first_col]]]
    set xl [expr {[first_col] + [dict get $s nf] * [octim::pc::col_pitch [dict get $s L]]}]
    set ctx [begin $name [sites_for [stage_right $xl]]]
    set st [inverter $ctx $s]
    octim::pc::pin A locali {*}[dict get $st in]; portdir input
    octim::pc::pin Y locali {*}[dict get $st out]; portdir output
    finish $ctx
    return $ctx
}

# a clock buffer: inverter MN1/MP1 into inverter MN2/MP2 of its schematic; pins A, X
proc octim::sc::clkbuf {name devs} {
    set s1 [dict merge [stage_of $devs MN1 MP1] [dict create x0 [first_col]]]
    set s2 [stage_of $devs MN2 MP2]
    set xl1 [expr {[first_col] + [dict get $s1 nf] * [octim::pc::col_pitch [dict get $s1 L]]}]
    set cp [octim::pc::col_pitch [dict get $s2 L]]
    # second stage one diffusion space plus a landing for the link after the first
    set x2 [expr {$xl1 + 2 * ([r licon] / 2 + [r diff_enc_dir]) + [r diff_tap_space] + [r li_space]}]
    set x2 [expr {($x2 + 4) / 5 * 5}]
    dict set s2 x0 $x2
    set ctx [begin $name [sites_for [stage_right [expr {$x2 + [dict get $s2 nf] * $cp}]]]]
    set st1 [inverter $ctx $s1]
    set st2 [inverter $ctx $s2]
    # link: stage-1 drain column in met1 -> mcon on stage 2's gate li1 bar extended to the left
    lassign [dict get $st2 in] gx0 gy0 gx1 gy1
    set mc [expr {$x2 - [r licon] / 2 - [r diff_enc_dir] - [r mcon] / 2 - 20}]
    set hc [expr {[r mcon] / 2}]
    octim::pc::rect locali [expr {$mc - $hc}] $gy0 $gx0 $gy1
    set ym [expr {($gy0 + $gy1) / 2}]
    set xd [lindex [lindex [dict get $st1 outm1] end] 0]
    octim::pc::rect metal1 $xd [expr {$ym - $hc - [r m1_enc]}] [expr {$mc + $hc + [r m1_enc_dir]}] [expr {$ym + $hc + [r m1_enc]}]
    octim::pc::rect mcon [expr {$mc - $hc}] [expr {$ym - $hc}] [expr {$mc + $hc}] [expr {$ym + $hc}]
    octim::pc::pin A locali {*}[dict get $st1 in]; portdir input
    octim::pc::pin X locali {*}[dict get $st2 out]; portdir output
    finish $ctx
    return $ctx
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
