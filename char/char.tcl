# octim characteriser: one cell, one corner, one ngspice process. Reads the cell's spec.tcl and
# its extracted netlist (<dir>/<cell>_pex.spice, whatever the build writes); writes the Liberty
# "cell" group to OUT (NLDM delay/transition and internal-energy tables per arc, pin
# capacitances, leakage per input state), the indices used to OUT.idx and a line
# "OCTIM points N" (table points simulated) to stdout.
# usage: tclsh char/char.tcl CELL CORNER OUT ?-spec FILE? ?-dir DIR? ?-index FILE? ?-ref 0|1?
#   -spec   the cell's spec dict (default cells/CELL/spec.tcl); a kit cell has one in tests/cases
#   -dir    folder of CELL_pex.spice and CELL.mag (default build/cells/CELL)
#   -index  a Tcl dict {slews {...} loads {...}} overriding the indices (kit's, or a previous run's)
#   -ref    1: the slow reference (long windows, 1 ps step, default options) that the fast
#           settings are measured against (char/speed.tcl); 0 (default): the fast settings
# Thresholds (also in the library header): delay 50 %-50 %, transition 20 %-80 %.
# ngspice runs in pipe mode: the models load once, then Tcl sends each transient and reads its
# measurements, so each point's window is sized from what the cell has already shown.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root char bench.tcl]
source [file join $here tables.tcl]
source [file join $here arcs.tcl]

# Fast settings, chosen by measurement against the -ref run (char/README.md "Speed"):
#   settle: window after the input edge = ramp + delay + settle x transition + margin (estimated
#     from the probe points); tol: output must be within tol x vdd of its rail at the end of each
#     half window, else the point is re-run with a window 1.5 x longer; tstep_div: print step
#     (and so max step) = window / tstep_div; options: ngspice .option line.
#   edge_div: without a predicted output edge (a prediction missed), the step is at most the
#     output transition / edge_div everywhere;
#   bp_div: the interval where each output edge is expected (predict) gets breakpoints every
#     transition of that edge / bp_div (ngspice restarts its step small at each), the rest runs at
#     the coarse step; a point whose edge lands outside its interval is re-run with the global bound;
#   lead_n: breakpoints between the end of the input ramp and each interval.
set fast {settle 4.0 margin 30e-12 tol 0.002 tstep_div 100 edge_div 20 bp_div 5 options {reltol=1e-4} tail_tol 0.003 lead_n 10}
# the reference: 1 ps step, default options, windows twice the fast estimate (and lengthened by
# the same settle check). A 5 ps step was tried first: it is itself up to 5 % off on the 10-20 ps
# transitions of the small loads against a 0.25 ps step; 1 ps is within 0.3 % of it.
set ref  {tstep 1e-12 window_x 2.0}

lassign $argv cell corner out
set opt [dict create -spec [file join $root cells $cell spec.tcl] -dir [file join $root build cells $cell] -index "" -ref 0 -fast {} -refset {}]
foreach {k v} [lrange $argv 3 end] {
    if {![dict exists $opt $k]} { error "char.tcl: unknown option '$k' (known: [dict keys $opt])" }
    dict set opt $k $v
}
set isref [dict get $opt -ref]
# -fast {key value ...}: other fast settings, for the measurements that chose them
set fast [dict merge $fast [dict get $opt -fast]]
# -refset {tstep T window W}: a stricter reference, to check the reference itself
set ref [dict merge $ref [dict get $opt -refset]]
set spec [source [dict get $opt -spec]]
# sequential cells (spec kind seq) go to their own characteriser, char/seq.tcl
if {[dict exists $spec kind] && [dict get $spec kind] eq "seq"} { source [file join $here seq.tcl]; exit 0 }
# glitch-free clock muxes (spec kind clkmux): their running bench, char/clkmux.tcl
if {[dict exists $spec kind] && [dict get $spec kind] eq "clkmux"} { source [file join $here libwriter.tcl]; source [file join $here clkmux.tcl]; exit 0 }
foreach k [concat {inputs outputs kind} [expr {[llength [dict get $spec outputs]] ? "lib_function" : ""}]] {
    if {![dict exists $spec $k]} { error "char.tcl: [dict get $opt -spec] has no '$k'" }
}
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
set pex [file join [dict get $opt -dir] ${cell}_pex.spice]
if {![file exists $pex]} { error "char.tcl: no netlist $pex" }
lassign [bench_netlist $pex [file dirname $out] $cell] net ports
set ins [dict get $spec inputs]
set outs [dict get $spec outputs]
set fn [expr {[dict exists $spec lib_function] ? [dict get $spec lib_function] : ""}]
set o [lindex $outs 0]
set drive [expr {[dict exists $spec drive] ? [dict get $spec drive] : 1}]
# every arc with all its sensitising states (char/arcs.tcl); the states that get tables are picked
# below ("states"), and the tables hold the worst of them
set astates [expr {[llength $ins] && [llength $outs] ? [arc_states $fn $ins] : {}}]
set idx {}
if {[dict get $opt -index] ne ""} {
    set h [open [dict get $opt -index]]; set idx [read $h]; close $h
    foreach k {slews loads} {
        if {![dict exists $idx $k]} { error "char.tcl: index file [dict get $opt -index] has no '$k'" }
    }
}
set slews [expr {[dict exists $idx slews] ? [dict get $idx slews] : [char_slews]}]

# ---- the ngspice process ----------------------------------------------------------------
set deck [file rootname $out].spice
set f [open $deck w]
puts $f "* $cell characterisation, $corner (char/char.tcl)"
bench_header $f $corner $net
puts $f ".option noinit"
if {!$isref && [dict get $fast options] ne ""} { puts $f ".option [dict get $fast options]" }
# every input is a pulse source: the switching one is altered per point, the others hold a level
# (a held level's corners lie beyond any transient: ngspice puts a breakpoint at every PULSE corner,
# even of a constant one, and cuts its step there; the old 2 ns period cost mux4tg_1 about 100 of
# its 436 time steps a point, issue 19)
foreach p $ins { puts $f "V$p $p 0 PULSE(0 0 0 1 1 1 4)" }
foreach p $outs { puts $f "Cl$p $p 0 1f" }
# breakpoint sources (their PWL corners force small steps where an output edge is expected)
set nbp 3
for {set i 0} {$i < $nbp} {incr i} { puts $f "Vbp$i octim_bp$i 0 PWL(0 0 1 0)\nRbp$i octim_bp$i 0 1k" }
puts $f "X1 $ports $cell"
puts $f ".end"
close $f
set ng [open [list | stdbuf -oL ngspice -p $deck 2>@1] r+]
fconfigure $ng -buffering line
set nglog [open [file rootname $out].nglog w]
# send commands to ngspice, return its output lines (up to a marker echoed after them)
proc ng {cmds} {
    global ng nglog
    puts $ng $cmds; puts $ng "echo @@octim_done"
    set lines {}
    while {1} {
        if {[gets $ng l] < 0} { error "char.tcl: ngspice ended (see $::deck, [file rootname $::out].nglog)" }
        if {[string match *@@octim_done $l] && ![string match *echo* $l]} break
        puts $nglog $l
        lappend lines $l
    }
    return $lines
}
# the "name = value" results in ngspice output lines, as a dict
proc results {lines} {
    set r {}
    foreach l $lines {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} {
            set k [string tolower $k]
            dict set r $k $v
            # the crossing times of a trig/targ measurement
            if {[regexp {targ=\s*([-+0-9.eE]+)\s+trig=\s*([-+0-9.eE]+)} $l -> tg tr]} { dict set r $k.targ $tg; dict set r $k.trig $tr }
        }
    }
    return $r
}
set tstart [clock milliseconds]
ng "set num_threads=1"
set tload [clock milliseconds]
# set an input to a constant level
proc hold {p v} { ng "alter @V$p\[pulse\] = \[ $v $v 0 1 1 1 4 \]" }

set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]; set mid [expr {0.5 * $vdd}]
set t0 0.1e-9
# one point: input rise at t0, fall at t0 + half, load l (pF), slew s (ns); returns a dict of
# delays d, transitions t (s), VPWR charge q and input charge c per half (a: after the input's
# rise, b: after its fall), and the output at the end of each half (e); "" when one is missing
# regions: {} or the expected interval {lo hi} of each output edge (a, b; times from the start)
# The other inputs hold their levels, except those in the dict `sw` (pin -> {level-a level-b}): an arc
# whose worst state differs between its output edges (char "states" below) runs edge a in one
# state and edge b in the other. Those inputs switch at t0 + half, with the related pin high (the
# output keeps its value: both are sensitising states of the same sense), and the input falls a
# further half later (gap), when the cell has settled; the energy and charge windows leave the gap out.
set sw {}
# the gap between the two halves of a point: a half when other inputs switch there, else none
proc gap {half} { return [expr {[dict size $::sw] ? $half : 0}] }
proc point {pin sense s l half trest {regions {}}} {
    global o vdd lo hi mid t0 isref fast ref nbp sw
    set ramp [expr {$s * 1e-9 / 0.6}]
    set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
    set gap [gap $half]
    set stop [expr {$t0 + 2 * $half + $gap}]
    set bps {}
    if {$isref} {
        set step [dict get $ref tstep]
    } else {
        set step [expr {$stop / double([dict get $fast tstep_div])}]
        if {![llength $regions]} {
            set step [expr {min($step, [tcl::mathfunc::min {*}$trest] / double([dict get $fast edge_div]))}]
        } else {
            # breakpoints over each region every transition / bp_div of its own edge (trest: one
            # transition for both, or one per edge), at most 100 per source (else spaced wider)
            set ln [dict get $fast lead_n]
            set trs [expr {[llength $trest] == 2 ? $trest : [list $trest $trest]}]
            set sps [lmap tr $trs {expr {$tr / double([dict get $fast bp_div])}}]
            set n [::tcl::mathop::+ {*}[lmap rg $regions sp $sps {expr {([lindex $rg 1] - [lindex $rg 0]) / $sp}}]]
            set budget [expr {100.0 * $nbp - 4 - 2 * $ln}]
            if {$n > $budget} { set sps [lmap sp $sps {expr {$sp * $n / $budget}}] }
            # and lead_n between the end of the input ramp and each region, no closer than the
            # region's (the cell's internal nodes move there: a mux2gdi_16 fall delay read 1 % short
            # without them)
            foreach rg $regions sp $sps from [list $t0 [expr {$t0 + $half + $gap}]] {
                lassign $rg a b
                set e [expr {$from + $ramp}]
                if {$ln > 0 && $a - $e > $sp} {
                    set lsp [expr {max(($a - $e) / double($ln), $sp)}]
                    for {set t $e} {$t < $a - 0.5 * $lsp} {set t [expr {$t + $lsp}]} { lappend bps [format %.5g $t] 0 }
                }
                for {set t $a} {$t <= $b} {set t [expr {$t + $sp}]} { lappend bps [format %.5g $t] 0 }
            }
        }
    }
    set cmd ""
    for {set i 0} {$i < $nbp} {incr i} {
        set pts [lrange $bps [expr {$i * 200}] [expr {$i * 200 + 199}]]
        if {[llength $pts] < 4} { set pts {0 0 1 0} }
        append cmd "alter @Vbp$i\[pwl\] = \[ $pts \]\n"
    }
    append cmd "alter @V$pin\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp [expr {$half + $gap - $ramp}] [expr {2 * ($half + $gap)}] \]\n"
    dict for {p ab} $sw {
        lassign $ab va vb
        append cmd "alter @V$p\[pulse\] = \[ $va $vb [expr {$t0 + $half}] 20p 20p 1 2 \]\n"
    }
    append cmd "alter Cl$o = ${l}p\ntran $step $stop\n"
    append cmd "meas tran da trig v($pin) val=$mid rise=1 targ v($o) val=$mid [lindex $oe 0]=1\n"
    append cmd "meas tran db trig v($pin) val=$mid fall=1 targ v($o) val=$mid [lindex $oe 1]=1\n"
    foreach e {a b} edge $oe from [list $t0 [expr {$t0 + $half + $gap}]] {
        set y0 [expr {$edge eq "rise" ? $lo : $hi}]; set y1 [expr {$edge eq "rise" ? $hi : $lo}]
        set to [expr {$from + $half - 1e-12}]
        append cmd "meas tran t$e trig v($o) val=$y0 td=$from $edge=1 targ v($o) val=$y1 td=$from $edge=1\n"
        append cmd "meas tran q$e integ i(Vpwr) from=$from to=$to\n"
        append cmd "meas tran c$e integ i(V$pin) from=$from to=$to\n"
        append cmd "meas tran e$e find v($o) at=$to\n"
    }
    append cmd "destroy all"
    set r [results [ng $cmd]]
    foreach k {da db ta tb qa qb ca cb ea eb} { if {![dict exists $r $k]} { return "" } }
    # the output edges (20 % to 80 %) inside their predicted intervals
    foreach e {a b} rg $regions {
        if {![llength $rg]} continue
        lassign $rg a b
        set t1 [expr {min([dict get $r t$e.trig], [dict get $r t$e.targ])}]
        set t2 [expr {max([dict get $r t$e.trig], [dict get $r t$e.targ])}]
        if {$t1 < $a || $t2 > $b} { dict set r missed $e }
    }
    # settled: the output sits at its rail at the end of each half
    foreach e {a b} edge $oe {
        set rail [expr {$edge eq "rise" ? $vdd : 0}]
        if {abs([dict get $r e$e] - $rail) > [dict get $fast tol] * $vdd} { dict set r unsettled $e }
    }
    return $r
}
# the window (half period) of a point from the arc's probe data: input ramp, then the slower
# output edge's delay and settle x its transition
proc window {pd s l} {
    global fast ref isref
    set ramp [expr {$s * 1e-9 / 0.6}]
    set w 0
    foreach e {a b} {
        set w [expr {max($w, [char_est [dict get $pd d$e] $l] + [dict get $fast settle] * [char_est [dict get $pd t$e] $l])}]
    }
    set w [expr {$w + [dict get $fast margin]}]
    return [expr {$ramp + ($isref ? [dict get $ref window_x] * $w : $w)}]
}
# The supply and input charge of an edge go on after the output has settled while the cell's
# internal nodes settle (a GDI mux's pass nodes, a mux4tg's unselected stacks: mux4tg_4's VPWR charge
# 24.3 fC 1 ns after an A3 edge, 26.0 fC at 2 ns, 26.07 fC at 4 ns; issue 23 found the energy 7-11 %
# and GDI pin charges 3-5 % short). One long point per pass (half H, eight checkpoints): the time
# after the input ramp by which each half's VPWR and input charge are within 0.3 % (or 0.02 fC) of
# their value at H; every point's half is then at least its ramp plus that time (internal nodes
# settle independently of the output load). Returns the time (s) or "" if H was not long enough.
proc tail {pin sense s l H} {
    global o vdd t0
    set ramp [expr {$s * 1e-9 / 0.6}]
    set gap [gap $H]
    set stop [expr {$t0 + 2 * $H + $gap}]
    # the checkpoints are H/8 apart: the step control resolves the edge itself
    set step [expr {$stop / 400.0}]
    set cmd "alter @V$pin\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp [expr {$H + $gap - $ramp}] [expr {2 * ($H + $gap)}] \]\n"
    dict for {p ab} $::sw {
        lassign $ab va vb
        append cmd "alter @V$p\[pulse\] = \[ $va $vb [expr {$t0 + $H}] 20p 20p 1 2 \]\n"
    }
    append cmd "alter Cl$o = ${l}p\ntran $step $stop\n"
    foreach e {a b} from [list $t0 [expr {$t0 + $H + $gap}]] {
        for {set k 1} {$k <= 8} {incr k} {
            set to [expr {$from + $k * $H / 8.0 - 1e-12}]
            append cmd "meas tran q$e$k integ i(Vpwr) from=$from to=$to\nmeas tran c$e$k integ i(V$pin) from=$from to=$to\n"
        }
    }
    append cmd "destroy all"
    set r [::results [ng $cmd]]
    set need 0
    foreach e {a b} {
        foreach x {q c} {
            for {set k 1} {$k <= 8} {incr k} { if {![dict exists $r $x$e$k]} { return "" } }
            set fin [dict get $r $x${e}8]
            set k 1
            while {$k < 8 && abs([dict get $r $x$e$k] - $fin) > max([dict get $::fast tail_tol] * abs($fin), 0.02e-15)} { incr k }
            if {$k == 8} { return "" }
            set need [expr {max($need, $k * $H / 8.0 - $ramp)}]
        }
    }
    return $need
}
# The expected interval of each output edge at slew s and load l, so that only there the step is
# fine (breakpoints, `point`). From what the arc has shown (seen: load -> slew -> {da db ta tb}):
#  1. previous slews at this load: the delay extrapolated linearly in the input ramp (one previous
#     slew: a quarter of the ramp's change), widened by the change and the transition;
#  2. else previous loads at this slew (the first slew of the table): the delay extrapolated
#     linearly in the load (one previous load: the probe's slope), widened by the change;
#  3. else (the table's first point) the probe's estimate at the middle slew, widened by half the
#     ramp's difference and a fifth of the delay.
# A point whose edge lands outside its interval, or whose faster edge is faster than the transition
# that set the breakpoint spacing, is re-run (run_point). Before, cases 2 and 3 ran with a fine step
# over the whole window: 25-52 % of the characteriser's time steps (issue 19).
# Returns {{transition-a transition-b} {region-a region-b}}: each edge's breakpoint spacing.
# the interval c +- w of an expected edge, not before its half's start from
proc interval {from c w} { return [list [expr {max($from, $c - $w)}] [expr {$c + $w}]] }
proc predict {seen s l half pd} {
    global t0 ps
    set ramp [expr {$s * 1e-9 / 0.6}]
    set froms [list $t0 [expr {$t0 + $half + [gap $half]}]]
    set regions {}
    if {[dict exists $seen $l]} {
        set prev [dict get $seen $l]
        set ss [dict keys $prev]
        set r1 [expr {[lindex $ss end] * 1e-9 / 0.6}]
        lassign [dict get $prev [lindex $ss end]] da db ta tb
        foreach d1 [list $da $db] tr [list $ta $tb] from $froms k {0 1} {
            if {[llength $ss] >= 2} {
                set r0 [expr {[lindex $ss end-1] * 1e-9 / 0.6}]
                set d0 [lindex [dict get $prev [lindex $ss end-1]] $k]
                set inc [expr {($d1 - $d0) * ($ramp - $r1) / ($r1 - $r0)}]
            } else {
                set inc [expr {0.25 * ($ramp - $r1)}]
            }
            set c [expr {$from + $ramp / 2 + $d1 + $inc}]
            set w [expr {0.5 * abs($inc) + 0.1 * ($ramp - $r1) + 1.5 * $tr}]
            lappend regions [interval $from $c $w]
        }
        return [list [list $ta $tb] $regions]
    }
    set pl {}
    foreach lx [dict keys $seen] { if {[dict exists $seen $lx $s]} { lappend pl $lx } }
    set pl [lsort -real $pl]
    if {[llength $pl]} {
        set l1 [lindex $pl end]
        lassign [dict get $seen $l1 $s] da db ta tb
        foreach d1 [list $da $db] tr [list $ta $tb] from $froms k {0 1} e {a b} {
            if {[llength $pl] >= 2} {
                set l0 [lindex $pl end-1]
                set d0 [lindex [dict get $seen $l0 $s] $k]
                set inc [expr {($d1 - $d0) * ($l - $l1) / ($l1 - $l0)}]
            } else {
                set inc [expr {[char_est [dict get $pd d$e] $l] - [char_est [dict get $pd d$e] $l1]}]
            }
            # the transition grows with the load as the probe's does
            set trl [expr {$tr + max(0.0, [char_est [dict get $pd t$e] $l] - [char_est [dict get $pd t$e] $l1])}]
            set c [expr {$from + $ramp / 2 + $d1 + $inc}]
            set w [expr {0.5 * abs($inc) + 1.5 * $trl}]
            lappend regions [interval $from $c $w]
        }
        # the smaller load's transitions: a spacing no coarser than this point's
        return [list [list $ta $tb] $regions]
    }
    set dr [expr {abs($ramp - $ps * 1e-9 / 0.6)}]
    set trs {}
    foreach from $froms e {a b} {
        set d [char_est [dict get $pd d$e] $l]; set tr [char_est [dict get $pd t$e] $l]
        lappend trs $tr
        set c [expr {$from + $ramp / 2 + $d}]
        set w [expr {0.5 * $dr + 0.2 * abs($d) + 1.5 * $tr}]
        lappend regions [interval $from $c $w]
    }
    return [list $trs $regions]
}
# run a point, lengthening the window until every figure is there and the output has settled
proc run_point {pin sense s l half {trest 1} {regions {}}} {
    for {set try 0} {$try < 6} {incr try} {
        set r [point $pin $sense $s $l $half $trest $regions]
        # the breakpoints spaced for an edge slower than the faster one seen: again, spaced for it
        if {$r ne "" && [llength $regions] && [llength $trest] == 2 &&
            ([lindex $trest 0] > 1.1 * abs([dict get $r ta]) || [lindex $trest 1] > 1.1 * abs([dict get $r tb]))} {
            set trest [list [expr {abs([dict get $r ta])}] [expr {abs([dict get $r tb])}]]
            incr ::nspace; incr ::nretry
            continue
        }
        if {$r ne "" && ![dict exists $r unsettled] && ![dict exists $r missed]} { return $r }
        incr ::nretry
        if {$r ne "" && [dict exists $r missed]} { set regions {}; incr ::nmissed; continue }
        set half [expr {$half * 1.5}]
    }
    if {$r eq ""} { error "char.tcl: $::cell $pin ($sense) at slew $s ns, load $l pF: no measurement (see $::deck)" }
    return $r
}

# ---- probe: every arc at the middle slew and a few loads ---------------------------------
# gives each arc's delay/transition against load (the windows of the table points) and, when no
# index file is given, max_capacitance: the load where the slower output edge reaches
# char_maxtran (secant on the transition, which is close to linear in the load)
set ps [lindex $slews [expr {[llength $slews] / 2}]]
set nretry 0
set maxtran [expr {[char_maxtran] * 1e-9}]

# ---- states: the slowest sensitising states of each arc ----------------------------------------
# A timing group without `when` is what STA uses in every state of the other inputs, so it must be
# the worst over them (issue 20: mux4tg_1's selected input fell 36 % later with the unselected
# inputs high than in the first state). An arc with several states runs each once at the middle
# slew and a small load (where the other inputs' internal nodes weigh most against the output
# stage). Each output edge needs a state within 2 % of its largest delay, one within 2 % of its
# largest transition and one within 2 % of its largest supply energy (the fewest states that are
# all three); each table entry, energy included, is the worst of the passes that run them. A state both edges need runs as one pass;
# the others pair up, edge a in one state and edge b in another in one transient (`sw` above). The re-simulation check
# (char/verify_arc.tcl) runs every state off the indices against the tables.
# Passes: list {pin sense state-of-edge-a state-of-edge-b}.
set lr [expr {[dict exists $idx loads] ? [lindex [dict get $idx loads] end] / 16.0 : 0.01 * $drive}]
set arcs {}
set nsens 0
foreach a $astates {
    lassign $a pin sense sts
    if {[llength $sts] == 1} { lappend arcs [list $pin $sense [lindex $sts 0] [lindex $sts 0]]; continue }
    set guess 3e-9; set figs {}
    foreach vals $sts {
        foreach {p v} $vals { hold $p [expr {$v * $vdd}] }
        set r [run_point $pin $sense $ps $lr $guess]
        incr nsens
        set f [lmap k {da db ta tb} {expr {abs([dict get $r $k])}}]
        lappend f [expr {-[dict get $r qa] * $vdd * 1e12}] [expr {-[dict get $r qb] * $vdd * 1e12}]
        lappend figs $f
        lassign $f da db ta tb
        # the next state's window: twice this one's delay and settling
        set guess [expr {max($guess, $ps * 1e-9 / 0.6 + 2 * (max($da, $db) + [dict get $fast settle] * max($ta, $tb)))}]
    }
    hold $pin 0
    # the states within 2 % of the largest of figure k (0 delay a, 1 delay b, 2 transition a,
    # 3 transition b, 4 VPWR energy a, 5 energy b; an energy also within 0.2 fJ): a tie within the
    # simulator's noise and the tables' interpolation needs no pass of its own (the re-simulation
    # checks allow 10 % and 5 %)
    set near {{k} {
        upvar figs figs
        set col [lmap f $figs {lindex $f $k}]
        set m [tcl::mathfunc::max {*}$col]
        set tol [expr {$k >= 4 ? max(0.02 * abs($m), 2e-4) : 0.02 * $m}]
        return [lsearch -all -exact -integer [lmap v $col {expr {$v >= $m - $tol}}] 1]
    }}
    set A [lmap k {0 1 2 3 4 5} {apply $near $k}]
    # the fewest states that hit every set of an edge (greedy), preferring states the other edge
    # can use as well
    set cover {{sets prefer} {
        set got {}
        while {[llength $sets]} {
            set best ""; set bn -1
            foreach i [lsort -unique -integer [concat {*}$sets]] {
                set n [llength [lmap x $sets {expr {$i in $x ? 1 : [continue]}}]]
                set n [expr {2 * $n + ($i in $prefer)}]
                if {$n > $bn} { set bn $n; set best $i }
            }
            lappend got $best
            set sets [lmap x $sets {expr {$best in $x ? [continue] : $x}}]
        }
        return $got
    }}
    lassign $A Ada Adb Ata Atb Aea Aeb
    set ra [apply $cover [list $Ada $Ata $Aea] [concat $Adb $Atb $Aeb]]
    set rb [apply $cover [list $Adb $Atb $Aeb] $ra]
    # passes: a state both edges need runs alone (no gap); the others pair up, edge a / edge b
    set pass {}
    foreach i $ra {
        if {$i in $rb} { lappend pass [list $i $i]; set ra [lsearch -all -inline -not $ra $i]; set rb [lsearch -all -inline -not $rb $i] }
    }
    while {[llength $ra] || [llength $rb]} {
        set i [expr {[llength $ra] ? [lindex $ra 0] : [lindex $pass 0 0]}]; set ra [lrange $ra 1 end]
        set j [expr {[llength $rb] ? [lindex $rb 0] : [lindex $pass 0 1]}]; set rb [lrange $rb 1 end]
        lappend pass [list $i $j]
    }
    foreach pr $pass {
        lassign $pr ia ib
        lappend arcs [list $pin $sense [lindex $sts $ia] [lindex $sts $ib]]
    }
    puts "OCTIM states $pin $sense: delay/transition a, b (ps), VPWR energy a, b (fJ) per state: [join [lmap f $figs {join [concat [lmap x [lrange $f 0 3] {format %.1f [expr {$x * 1e12}]}] [lmap x [lrange $f 4 5] {format %.2f [expr {$x * 1e3}]}]] /}] {, }]"
    puts "OCTIM states $pin $sense: [llength $sts] sensitising, passes (edge a / edge b) [join [lmap pr $pass {lassign $pr ia ib; list [lindex $sts $ia] / [lindex $sts $ib]}] { + }]"
}
# set the other inputs for a pass: the levels of edge a's state, and `sw` for those that change
proc pass_inputs {va vb} {
    global vdd sw
    set sw {}
    foreach {p v} $va {
        hold $p [expr {$v * $vdd}]
        if {[dict get $vb $p] != $v} { dict set sw $p [list [expr {$v * $vdd}] [expr {[dict get $vb $p] * $vdd}]] }
    }
}
set probe {}
set cmax 1e9
foreach a $arcs {
    lassign $a pin sense vals valsb
    pass_inputs $vals $valsb
    set pd {da {} db {} ta {} tb {}}
    # the first probe window: long enough for a weak cell at the first probe load
    set guess 3e-9
    # add one probe point at load l (pF); returns the slower edge's transition (s)
    set addp {{l} {
        upvar pd pd guess guess pin pin sense sense ps ps
        set r [run_point $pin $sense $ps $l $guess]
        foreach k {da db ta tb} { dict lappend pd $k $l [expr {abs([dict get $r $k])}] }
        return [expr {max(abs([dict get $r ta]), abs([dict get $r tb]))}]
    }}
    if {[dict exists $idx loads]} {
        set lmax [lindex [dict get $idx loads] end]
        apply $addp [expr {$lmax / 16.0}]
        set guess [window $pd $ps $lmax]
        apply $addp $lmax
    } else {
        set c1 [expr {0.01 * $drive}]; set c2 [expr {4 * $c1}]
        set tr1 [apply $addp $c1]
        set guess [window $pd $ps $c2]
        set tr2 [apply $addp $c2]
        set c3 [expr {max($c2, $c2 + ($maxtran - $tr2) * ($c2 - $c1) / ($tr2 - $tr1))}]
        set guess [window $pd $ps $c3]
        set tr3 [apply $addp $c3]
        set c4 [expr {$c3 + ($maxtran - $tr3) * ($c3 - $c2) / ($tr3 - $tr2)}]
        set cmax [expr {min($cmax, $c4)}]
    }
    # the internal settling time of this pass (tail above), from a point 4 x (then 8 x) its window
    set l1 [lindex [lsort -real -stride 2 -index 0 [dict get $pd da]] 0]
    foreach x {4 8} {
        set tint [tail $pin $sense $ps $l1 [expr {$x * [window $pd $ps $l1]}]]
        if {$tint ne ""} break
    }
    # The edge's energy is what it draws within the corner's characterisation horizon (char_half,
    # char/corners.tcl: the half period in which the slowest arc of the corner settles; the
    # re-simulation checks use a half period of the same order): a GDI pass node closing in on its
    # rail below threshold creeps on for tens of ns (mux2gdi_1 at ss: still moving 8 windows after
    # the edge), a leakage-like tail that no table entry can hold. The settling time is capped there.
    set hz [expr {[dict get $c char_half] - $ps * 1e-9 / 0.6}]
    if {$tint eq "" || $tint > $hz} {
        puts "OCTIM tail $pin $sense: the supply or input charge still moves [expr {$tint eq "" ? "8 windows" : [format %.3g $tint]}] s after the edge: capped at char_half ([format %.3g $hz] s after the ramp)"
        set tint $hz
    }
    dict set pd tint $tint
    dict set probe [dict size $probe] $pd
    hold $pin 0
}
if {[dict exists $idx loads]} {
    set loads [dict get $idx loads]
} elseif {[llength $arcs]} {
    set loads [char_loads [format %.4g $cmax]]
} else {
    set loads {}
}
set h [open [file rootname $out].idx w]; puts $h [list slews $slews loads $loads]; close $h

# ---- the tables: every arc x slew x load, one transient each (input rise then fall) ------------
set nprobe $nretry
set res {}
set npts 0
set nretry 0
set nmissed 0
set nspace 0
set ai -1
foreach a $arcs {
    lassign $a pin sense vals valsb
    pass_inputs $vals $valsb
    set pd [dict get $probe [incr ai]]
    set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
    set seen {}
    foreach s $slews {
        foreach l $loads {
            set half [expr {max([window $pd $s $l], $s * 1e-9 / 0.6 + [dict get $pd tint])}]
            lassign [predict $seen $s $l $half $pd] trest regions
            set r [run_point $pin $sense $s $l $half $trest $regions]
            dict set seen $l $s [list [dict get $r da] [dict get $r db] [expr {abs([dict get $r ta])}] [expr {abs([dict get $r tb])}]]
            incr npts
            foreach e {a b} edge $oe {
                set d [expr {[dict get $r d$e] * 1e9}]
                set tr [expr {abs([dict get $r t$e]) * 1e9}]
                # internal energy (pJ), Liberty's convention (as the kit's): VPWR energy in the half
                # after the input edge less the load's share 1/2 C V^2 on either output edge (the
                # tools add 1/2 C V^2 per toggle as switching power); negative on a falling output
                # edge at large loads, where little is drawn from VPWR
                set ev [expr {-[dict get $r q$e] * $vdd * 1e12 - 0.5 * $l * $vdd * $vdd}]
                # the worst of the arc's states at this point (several states of one sense)
                set v [list $d $tr $ev]
                if {[dict exists $res $pin $sense $edge [list $s $l]]} {
                    set v [lmap x $v y [dict get $res $pin $sense $edge [list $s $l]] {expr {max($x, $y)}}]
                }
                dict set res $pin $sense $edge [list $s $l] $v
                # pin charge on the input edge -> capacitance (pF), per arc state, at the slowest
                # slew: the charge a settled edge takes is the same at every slew (charge-conserving
                # models), and the slow ramp's current integrates best (the middle slew's read
                # 1.3 % low against the 1 ps reference on clkinv_1)
                if {$s == [lindex $slews end]} { dict lappend acaps [list $pin $ai [expr {$e eq "a" ? "r" : "f"}]] [expr {abs([dict get $r c$e]) / $vdd * 1e12}] }
            }
        }
    }
    hold $pin 0
    set sw {}
}
# a pin's capacitance: the mean over the loads at the slowest slew of each of its arc states' passes,
# the largest (before: the last table point's, a dict overwrite)
set caps {}
proc mean {l} { return [expr {[::tcl::mathop::+ {*}$l] / double([llength $l])}] }
if {[info exists acaps]} {
    dict for {k v} $acaps {
        lassign $k pin ai e
        set m [mean $v]
        if {![dict exists $caps $pin $e] || $m > [lindex [dict get $caps $pin $e] 0]} { dict set caps $pin $e [list $m] }
    }
}
# inputs on no arc (a cell without an output: the antenna diode): capacitance from one ramp each
foreach pin $ins {
    if {[lsearch -index 0 $arcs $pin] >= 0} continue
    set half 2e-9
    set ramp [expr {[lindex $slews 1] * 1e-9 / 0.6}]
    set t1 [expr {$t0 + $half}]
    set r [results [ng "alter @V$pin\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp [expr {$half - $ramp}] [expr {2 * $half}] \]
tran 5p [expr {$t0 + 2 * $half}]
meas tran ca integ i(V$pin) from=$t0 to=[expr {$t1 - 1e-12}]
meas tran cb integ i(V$pin) from=$t1 to=[expr {$t1 + $half - 1e-12}]
destroy all"]]
    foreach e {a b} {
        if {![dict exists $r c$e]} { error "char.tcl: pin charge of $pin missing (see $deck)" }
        dict lappend caps $pin [expr {$e eq "a" ? "r" : "f"}] [expr {abs([dict get $r c$e]) / $vdd * 1e12}]
    }
    hold $pin 0
}
set ttab [clock milliseconds]
# leakage: every input state, DC, with gmin 1e-15 S (ngspice's default 1e-12 S from every junction
# is itself a leakage: 1.866 pA, 0.003358 nW in inv_1 with A low against 0.00012 nW at 1e-15,
# issue 23); the transients above keep the default
set nstate [expr {1 << [llength $ins]}]
set leak {}
ng "option gmin=1e-15"
for {set m 0} {$m < $nstate} {incr m} {
    set i 0
    foreach p $ins { hold $p [expr {(($m >> $i) & 1) * $vdd}]; incr i }
    set r [results [ng "op\nlet lk = -i(Vpwr)\nprint lk\ndestroy all"]]
    if {![dict exists $r lk]} { error "char.tcl: leakage of state $m missing (see $deck)" }
    # nW
    lappend leak [expr {[dict get $r lk] * $vdd * 1e9}]
}
catch {puts $ng quit; flush $ng}
catch {close $ng}
close $nglog
source [file join $here libwriter.tcl]
set area [expr {[dict exists $spec area] ? [dict get $spec area] : [lib_area [file join [dict get $opt -dir] $cell.mag]]}]
set f [open $out w]
puts -nonewline $f [lib_cell $cell $spec $res [expr {[info exists caps] ? $caps : {}}] $leak $slews $loads $area]
close $f
puts "OCTIM points $npts retries $nretry missed $nmissed respaced $nspace probe-retries $nprobe state-points $nsens"
puts "OCTIM seconds load [expr {($tload - $tstart) / 1e3}] probe+tables [expr {($ttab - $tload) / 1e3}]"
