# octim_sc18 physical-only cells: the antenna diode and the decoupling cells. Load inside Magic
# after pcells.tcl and stdcell.tcl.
namespace eval octim::ph {}

# antenna diode of `sites` sites: the n+ diode D1 of the schematic (W across, L up) in the p-well
# of the nmos zone, its contact column strapped in li1 (pin DIODE)
proc octim::ph::diode {name sites devs} {
    variable ::octim::sc::T
    set d [dict get $devs D1]
    set w [octim::pc::nm [dict get $d W]]; set l [octim::pc::nm [dict get $d L]]
    set ctx [octim::sc::begin $name $sites]
    set xc [expr {[dict get $ctx w] / 2}]
    set y1 [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}]
    set y0 [expr {$y1 - $l}]
    set x0 [expr {$xc - $w / 2}]
    if {$x0 < [octim::sc::first_col] - [octim::pc::r licon] / 2 - [octim::pc::r diff_enc_dir]} {
        octim::pc::bad W [dict get $d W] diff/tap.3 "leaves less than half a diffusion space to the cell edge"
    }
    octim::pc::rect ndiode $x0 $y0 [expr {$x0 + $w}] $y1
    set h [expr {[octim::pc::r licon] / 2}]; set e [octim::pc::r diff_enc_dir]
    octim::pc::rect ndiodec [expr {$xc - $h}] [expr {$y0 + $e}] [expr {$xc + $h}] [expr {$y1 - $e}]
    set li [octim::pc::rect locali [expr {$xc - $h}] [expr {$y0 + $e - [octim::pc::r li_enc_dir]}] [expr {$xc + $h}] [expr {$y1 - $e + [octim::pc::r li_enc_dir]}]]
    octim::pc::pin DIODE locali {*}$li; octim::sc::portdir input
    octim::sc::finish $ctx
    return $ctx
}

# decoupling cell of `sites` sites: nfet/pfet pairs MN<i>/MP<i> of the schematic side by side (shared columns),
# every column on its rail; the nfet gate contact below its diffusion joins VPWR and the pfet gate
# contact above its diffusion joins VGND, each through a met1 column (200 nm either side of the
# gate's middle, so the two columns pass each other)
proc octim::ph::decap {name sites devs} {
    variable ::octim::sc::T
    set pairs {}
    for {set i 1} {[dict exists $devs MN$i]} {incr i} { lappend pairs [dict get $devs MN$i] [dict get $devs MP$i] }
    set L [dict get [lindex $pairs 0] L]
    set cp [octim::pc::col_pitch $L]
    set x0 [octim::sc::first_col]
    set np [expr {[llength $pairs] / 2}]
    set need [octim::sc::sites_for [octim::sc::stage_right [expr {$x0 + $np * $cp}]]]
    if {$need > $sites} { octim::pc::bad sites $sites decap "too narrow for [expr {$np}] pairs of L $L (needs $need)" }
    set ctx [octim::sc::begin $name $sites]
    set H [dict get $ctx h]
    set h [expr {[octim::pc::r licon] / 2}]; set lh [expr {[octim::pc::r li_w] / 2}]
    set ntop [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}]
    set pbot [expr {round([lindex [dict get $T pmos_zone] 0] * 1000)}]
    set um {{v} {expr {$v / 1000.0}}}
    set i 0
    foreach {dn dp} $pairs {
        set x [expr {$x0 + $i * $cp}]
        set gx [expr {$x + $cp / 2}]
        set wn [octim::pc::nm [dict get $dn W]]; set wp [octim::pc::nm [dict get $dp W]]
        set a [octim::pc::fet [dict create flavour [dict get $dn flavour] W [dict get $dn W] L [dict get $dn L] \
            x [apply $um $x] y [apply $um [expr {$ntop - $wn}]] gate bottom gate_at [apply $um [expr {$gx - 200}]] labels 0]]
        set b [octim::pc::fet [dict create flavour [dict get $dp flavour] W [dict get $dp W] L [dict get $dp L] \
            x [apply $um $x] y [apply $um $pbot] gate top gate_at [apply $um [expr {$gx + 200}]] labels 0 nwell 0]]
        # every column on its rail
        foreach c [list $x [expr {$x + $cp}]] {
            octim::pc::rect locali [expr {$c - $h}] $lh [expr {$c + $h}] [expr {$ntop - $wn}]
            octim::pc::rect locali [expr {$c - $h}] [expr {$pbot + $wp}] [expr {$c + $h}] [expr {$H - $lh}]
        }
        # gates: nfet to VPWR, pfet to VGND, in met1
        lassign [lindex [dict get $a pins G] 1] - g0 - g1
        set yn [expr {($g0 + $g1) / 2}]
        octim::sc::via [expr {$gx - 200}] $yn met1
        octim::sc::wire metal1 [expr {$gx - 200}] $yn [expr {$gx - 200}] $H 70
        lassign [lindex [dict get $b pins G] 1] - g0 - g1
        set yp [expr {($g0 + $g1) / 2}]
        octim::sc::via [expr {$gx + 200}] $yp met1
        octim::sc::wire metal1 [expr {$gx + 200}] $yp [expr {$gx + 200}] 0 70
        incr i
    }
    octim::sc::finish $ctx
    return $ctx
}
