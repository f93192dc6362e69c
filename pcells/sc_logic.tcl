# octim_sc18 logic family: static CMOS gates from series/parallel networks, drawn as one row of
# shared diffusion per stage (n row in the nmos zone, p row in the pmos zone, one poly gate per
# input crossing both rows). Load inside Magic after pcells.tcl and stdcell.tcl.
#
# A cell is a list of stages; a stage names its schematic devices in row order
#   {n {MN1 MN2} p {MP1 MP2} out Y}
# and the proc reads every size and net from the schematic (the truth). Wiring:
#   - a column on VGND (n row) or VPWR (p row): li1 strap to the rail stripe;
#   - the stage output: met1 from each of its columns (row middle) to an li1 spine right of the
#     stage; the spine is the output pin, or the next stage's first gate bar reaches it in li1
#     (a last stage whose output is only its last column: a met1 column joins the two straps);
#   - a net on several columns of one row (a parallel node): met1 on an outer lane beyond the
#     diffusion (below the n row, above the p row), reached by the columns' li1 straps;
#   - an input on gates of two stages: via stacks to met2, joined on a met2 track (octim::sc::track).
# Gate contacts lie in the channel between the rows, spread sideways (70 nm steps from the middle
# gate) so neighbouring contacts keep li.3 and poly.2: at most three gates per stage.
namespace eval octim::lg {}

# rule / template values in nm (the PCells' tables)
proc octim::lg::r {key} { return [octim::pc::r $key] }

# the nets on each device's terminals, from the schematic's pin labels: dict name -> {D n G n S n B n}
proc octim::lg::sch_nets {sch} {
    set f [open $sch]; set text [read $f]; close $f
    set nets {}
    foreach {- dev term net} [regexp -all -inline -line {\{name=l_(\S+)_([DGSB]) [^\}]*lab=([^\} ]+)\}} $text] {
        dict set nets $dev $term $net
    }
    return $nets
}

# half height (nm) of a met1 run between mcon pads: as tall as the pads, so no notch lies between two
proc octim::lg::pad {} { return [expr {[r mcon] / 2 + [r m1_enc_dir]}] }

# column nets of a row of devices sharing diffusion left to right: each device's terminal not
# shared with its right neighbour comes first. Returns the list of column nets (one more than devices).
proc octim::lg::row_cols {names nets} {
    set d0 [dict get $nets [lindex $names 0]]
    if {[llength $names] == 1} { return [list [dict get $d0 S] [dict get $d0 D]] }
    set d1 [dict get $nets [lindex $names 1]]
    set next [list [dict get $d1 S] [dict get $d1 D]]
    if {[dict get $d0 D] in $next} {
        set cols [list [dict get $d0 S] [dict get $d0 D]]
    } elseif {[dict get $d0 S] in $next} {
        set cols [list [dict get $d0 D] [dict get $d0 S]]
    } else {
        octim::pc::bad row $names sc_logic "[lindex $names 0] shares no diffusion net with [lindex $names 1]"
    }
    foreach n [lrange $names 1 end] {
        set d [dict get $nets $n]
        set last [lindex $cols end]
        if {[dict get $d S] eq $last} { lappend cols [dict get $d D] } elseif {[dict get $d D] eq $last} { lappend cols [dict get $d S] } else {
            octim::pc::bad row $names sc_logic "$n does not continue the row at net $last"
        }
    }
    return $cols
}

# x offsets (nm) of the gate contacts of a stage of g gates: spread by 70 nm from the middle one
proc octim::lg::contact_offsets {g} {
    if {$g > 3} { octim::pc::bad gates $g sc_logic "at most three gates per stage (contact spacing li.3/poly.2)" }
    return [lmap i [lrange {0 1 2} 0 [expr {$g - 1}]] {expr {round(($i - ($g - 1) / 2.0) * 70)}}]
}

# geometry of a stage whose first column is at x0 (nm), before drawing: dict with cols (x),
# ncols/pcols (nets), gates (nets), spine x, right (x of the spine)
proc octim::lg::stage_plan {st devs nets x0} {
    set ns [dict get $st n]; set ps [dict get $st p]
    if {[llength $ns] != [llength $ps]} { octim::pc::bad stage $st sc_logic "needs as many n as p devices (one gate column each)" }
    set L [dict get $devs [lindex $ns 0] L]
    set cp [octim::pc::col_pitch $L]
    set xs {}
    for {set i 0} {$i <= [llength $ns]} {incr i} { lappend xs [expr {$x0 + $i * $cp}] }
    set gates {}
    foreach n $ns p $ps {
        set gn [dict get $nets $n G]
        if {$gn ne [dict get $nets $p G]} { octim::pc::bad stage "$n/$p" sc_logic "n and p gates of one column need one net" }
        if {[dict get $devs $n L] != $L || [dict get $devs $p L] != $L} { octim::pc::bad L "$n/$p" sc_logic "one L per stage" }
        lappend gates $gn
    }
    # the spine's mcon keeps mcon.2 to the last column's
    set spine [expr {[lindex $xs end] + [r mcon] + [r mcon_space]}]
    set nc [row_cols $ns $nets]; set pc [row_cols $ps $nets]
    set out [dict get $st out]
    # no spine when the output is the last column of both rows and no other: the two straps are
    # joined by a met1 column, the n strap is the pin (a cell's last stage only)
    set col 0
    if {[dict exists $st last] && [dict get $st last] && [lsearch -all -exact $nc $out] eq [expr {[llength $nc] - 1}] \
            && [lsearch -all -exact $pc $out] eq [expr {[llength $pc] - 1}]} { set col 1 }
    return [dict merge $st [dict create cp $cp L $L cols $xs ncols $nc pcols $pc gates $gates spine $spine outcol $col]]
}

# draw one planned stage; returns the plan with the gate contacts (x, li1 bar) and spine rect
proc octim::lg::stage_draw {ctx sp devs} {
    variable ::octim::sc::T
    set H [dict get $ctx h]
    set h [expr {[r licon] / 2}]; set lh [expr {[r li_w] / 2}]
    set ntop [expr {round([lindex [dict get $T nmos_zone] 1] * 1000)}]
    set pbot [expr {round([lindex [dict get $T pmos_zone] 0] * 1000)}]
    set xs [dict get $sp cols]
    set offs [contact_offsets [llength [dict get $sp gates]]]
    set um {{v} {expr {$v / 1000.0}}}
    # rows: widths, middle (out-runs) and outer lane (parallel nodes) heights
    foreach row {n p} {
        set ws [lmap d [dict get $sp $row] {octim::pc::nm [dict get $devs $d W]}]
        set wmin($row) [tcl::mathfunc::min {*}$ws]; set wmax($row) [tcl::mathfunc::max {*}$ws]
    }
    set ymid(n) [expr {$ntop - $wmin(n) / 2}]; set ymid(p) [expr {$pbot + $wmin(p) / 2}]
    set ylane(n) [expr {$ntop - $wmax(n) - 250}]; set ylane(p) [expr {$pbot + $wmax(p) + 250}]
    set gl {}
    set i 0
    foreach dn [dict get $sp n] dp [dict get $sp p] off $offs {
        set x [lindex $xs $i]
        set gx [expr {$x + [dict get $sp cp] / 2}]
        set ga [expr {$off == 0 ? {} : [apply $um [expr {$gx + $off}]]}]
        set a [octim::pc::fet [dict create flavour [dict get $devs $dn flavour] W [dict get $devs $dn W] L [dict get $devs $dn L] \
            x [apply $um $x] y [apply $um [expr {$ntop - [octim::pc::nm [dict get $devs $dn W]]}]] gate top gate_at $ga labels 0]]
        octim::pc::fet [dict create flavour [dict get $devs $dp flavour] W [dict get $devs $dp W] L [dict get $devs $dp L] \
            x [apply $um $x] y [apply $um $pbot] gate bottom gate_at $ga labels 0 nwell 0]
        set bar [lindex [dict get $a pins G] 1]
        lappend gl [dict create net [lindex [dict get $sp gates] $i] x [expr {$gx + $off}] y [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}] bar $bar]
        incr i
    }
    set out [dict get $sp out]
    set spx [dict get $sp spine]
    set lanes {}
    foreach row {n p} rail {VGND VPWR} {
        set cn [dict get $sp ${row}cols]
        set dedge [expr {$row eq "n" ? $ntop - $wmin(n) : $pbot + $wmin(p)}]
        set outx {}
        foreach x $xs net $cn {
            if {$net eq $rail} {
                if {$row eq "n"} { octim::pc::rect locali [expr {$x - $h}] $lh [expr {$x + $h}] $dedge } else {
                    octim::pc::rect locali [expr {$x - $h}] $dedge [expr {$x + $h}] [expr {$H - $lh}] }
            } elseif {$net eq $out} {
                octim::sc::via $x $ymid($row) met1
                lappend outx $x
            } elseif {[llength [lsearch -all -exact $cn $net]] > 1} {
                # a parallel node: the strap runs out to the lane, met1 along it
                set yl $ylane($row)
                octim::pc::rect locali [expr {$x - $h}] [expr {min($yl, $dedge) - $h}] [expr {$x + $h}] [expr {max($yl, $dedge) + $h}]
                octim::sc::via $x $yl met1
                dict lappend lanes $row.$net $x
            } elseif {$net in [dict get $sp [expr {$row eq "n" ? "pcols" : "ncols"}]]} {
                octim::pc::bad net $net sc_logic "joins both rows but is not the stage output [dict get $sp out]"
            }
        }
        if {[llength $outx] && ![dict get $sp outcol]} {
            octim::sc::via $spx $ymid($row) met1
            octim::sc::wire metal1 [lindex $outx 0] $ymid($row) $spx $ymid($row) [pad]
        }
    }
    dict for {k xl} $lanes {
        lassign [split $k .] row net
        if {[dict size $lanes] > 1 && [llength [lsearch -all -glob [dict keys $lanes] $row.*]] > 1} {
            octim::pc::bad net $net sc_logic "two parallel nodes on one lane of the $row row"
        }
        octim::sc::wire metal1 [lindex $xl 0] $ylane($row) [lindex $xl end] $ylane($row) [pad]
    }
    if {[dict get $sp outcol]} {
        # the output column: met1 between the straps' mcons; the pin is the n strap
        set xl [lindex $xs end]
        octim::sc::wire metal1 $xl $ymid(n) $xl $ymid(p)
        set sr [list [expr {$xl - $h}] [expr {$ntop - $wmin(n) + [r diff_enc] - [r li_enc_dir]}] \
                     [expr {$xl + $h}] [expr {$ntop - [r diff_enc] + [r li_enc_dir]}]]
        return [dict merge $sp [dict create gl $gl spine_rect $sr]]
    }
    # the output spine: li1 from the n row middle to the p row middle
    set sr [octim::pc::rect locali [expr {$spx - $h}] [expr {$ymid(n) - $h - 80}] [expr {$spx + $h}] [expr {$ymid(p) + $h + 80}]]
    return [dict merge $sp [dict create gl $gl spine_rect $sr]]
}

# a logic cell from its schematic and a stage list (see the file head); pins: every input on
# its first gate bar, the output on the last stage's spine
proc octim::lg::gate {name sch stages} {
    set devs [octim::sc::sch_devices $sch]
    set nets [sch_nets $sch]
    # plan: stage k+1 starts one column pitch beyond stage k's spine
    set x [octim::sc::first_col]
    set plans {}
    set k 0
    foreach st $stages {
        dict set st last [expr {[incr k] == [llength $stages]}]
        set sp [stage_plan $st $devs $nets $x]
        lappend plans $sp
        set x [expr {[dict get $sp spine] + [dict get $sp cp]}]
    }
    set lp [lindex $plans end]
    if {[dict get $lp outcol]} {
        set right [octim::sc::stage_right [lindex [dict get $lp cols] end]]
    } else {
        set right [expr {[dict get $lp spine] + [r licon] / 2 + ([r li_space] + 1) / 2}]
    }
    set ctx [octim::sc::begin $name [octim::sc::sites_for $right]]
    set drawn {}
    foreach sp $plans { lappend drawn [stage_draw $ctx $sp $devs] }
    # a stage's first gate on the previous stage's output: its bar runs left to that spine in li1
    set h [expr {[r licon] / 2}]
    set gates {}
    set k 0
    foreach sp $drawn {
        set j 0
        foreach g [dict get $sp gl] {
            if {$k > 0 && [dict get $g net] eq [dict get [lindex $drawn [expr {$k - 1}]] out]} {
                if {$j != 0} { octim::pc::bad gate [dict get $g net] sc_logic "a previous stage's output must drive the first gate" }
                lassign [dict get $g bar] bx0 by0 bx1 by1
                octim::pc::rect locali [expr {[dict get [lindex $drawn [expr {$k - 1}]] spine] - $h}] $by0 $bx1 $by1
            } else {
                dict lappend gates [dict get $g net] $g
            }
            incr j
        }
        incr k
    }
    # inputs on several gates: via stacks to met2 and a met2 track (first such net above the rows,
    # the second below)
    set tracks [list [octim::sc::track top 1] [octim::sc::track bot 0]]
    set t 0
    dict for {net gs} $gates {
        if {[llength $gs] < 2} continue
        if {$t >= [llength $tracks]} { octim::pc::bad net $net sc_logic "no met2 track left to join its gates" }
        set yt [lindex $tracks $t]; incr t
        set xl {}
        foreach g $gs {
            octim::sc::via [dict get $g x] [dict get $g y] met2
            octim::sc::wire metal2 [dict get $g x] [dict get $g y] [dict get $g x] $yt
            lappend xl [dict get $g x]
        }
        octim::sc::trackwire [lindex $xl 0] [lindex $xl end] $yt
    }
    dict for {net gs} $gates {
        octim::pc::pin $net locali {*}[dict get [lindex $gs 0] bar]; octim::sc::portdir input
    }
    set last [lindex $drawn end]
    octim::pc::pin [dict get $last out] locali {*}[dict get $last spine_rect]; octim::sc::portdir output
    octim::sc::finish $ctx
    return $ctx
}
