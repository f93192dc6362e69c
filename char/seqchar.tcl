# octim sequential characteriser: one ff / latch / icg cell, one corner, one ngspice process (pipe
# mode: each bisection step needs the previous result). Writes the Liberty cell group to OUT, every
# raw figure to OUT.dict and the ngspice CPU seconds to OUT.cpu.
# usage: tclsh char/seqchar.tcl CELL CORNER OUT [kit|cmp]
#   CELL: one of ours (cells/CELL/spec.tcl with kind seq) or a kit cell of char/seq_kit.tcl;
#   kit: use the kit Liberty's table indices for that cell (validation) instead of char/tables.tcl;
#   cmp: only what reports/seq_vs_kit.md reads (clock->Q, setup/hold, pin power at the comparison
#   condition and twice it, energy per period; no leakage, recovery/removal, pulse width or Liberty).
# Conventions: delay 50 %-50 %, transition 20 %-80 %, energies in pJ, times in ns.
# Constraint pass criterion (setup, hold, recovery, removal, min pulse width): when the output must
# switch, it reaches the new value (within 10 % of VDD at the end of the window) with a delay from
# the reference edge (clock; the data edge for a latch's setup) at most 10 % longer than with the
# constraint relaxed; when it must keep its value (latch hold, icg gated phase, removal), it never
# moves more than 10 % of VDD. Bisection: a bracket grown from a guess (the neighbouring table point), bisected to 5 ps.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here seqbench.tcl]
source [file join $here tables.tcl]
source [file join $here seq_kit.tcl]
source [file join $here seqlib.tcl]
lassign $argv cell corner out idxmode
# constraint search: bisection down to TOL ns; constraint trials use a coarser tran step than the
# delay tables (the push-out is relative to a reference delay of the same step)
set TOL 0.005
# delay tables: 20 ps steps, 10 ps below the middle load (fast output edges: the 20-80 % time of
# a 30 ps edge reads 4 % high at 10 ps, 17 % at 20 ps; delays agree within 0.2 %)
set NSTEP 20p
set CSTEP 25p
lassign [seq_subject $root $cell] spec srcnet area
if {[dict get $spec kind] ne "seq"} { return -code error "seqchar: $cell spec.tcl: kind is not seq" }
set seq [seq_of $spec]
set ins [dict get $spec inputs]
set Q [lindex [dict get $spec outputs] 0]
set C [dict get $seq clock]; set D [dict get $seq data]
set R [expr {[dict exists $seq clear] ? [dict get $seq clear] : ""}]
set type [dict get $seq type]
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
set mid [expr {$vdd / 2}]

# ---- table indices ---------------------------------------------------------------------------------
# the kit Liberty's indices of a kit cell: {slews loads constraint-slews}
proc kit_indices {cell corner} {
    set f [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__[dict get $::octim_corners $corner name].lib]]
    set t [read $f]; close $f
    set a [string first "cell (\"$cell\")" $t]
    set b [string first "\n    cell (" $t [expr {$a + 10}]]
    set body [string range $t $a $b]
    regexp {cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)} $body -> s l
    regexp {_constraint \("vio_3_3_1"\) \{\s*index_1\("([^"]*)"\)} $body -> cs
    return [lmap x [list $s $l $cs] {lmap v [split $x ,] {expr {double([string trim $v])}}}]
}
if {$idxmode eq "kit"} {
    lassign [kit_indices $cell $corner] slews loads cslews
} elseif {$idxmode eq "cmp"} {
    # the kit comparison only (reports/seq_vs_kit.md): the condition of char/seq_kit.tcl and twice
    # it as the table indices (the report reads the first index exactly), no Liberty group
    set slews [lmap k {1 2} {expr {$k * [dict get $octim_seq_cmp slew]}}]
    set loads [lmap k {1 2} {expr {$k * [dict get $octim_seq_cmp load]}}]
    set cslews $slews
} else {
    set slews [char_slews]
    # loads up to 0.15 pF per unit of drive: about where a drive-1 output inverter's edge reaches
    # char_maxtran (the kit's dfrtp_1 states 0.16 pF); char_loads takes the top load in pF
    set loads [char_loads [format %.4g [expr {0.15 * [dict get $spec drive]}]]]
    # constraint tables: 3 x 3 (see the README section)
    set cslews [seq_cslews $slews]
}
set cload [lindex $loads [expr {[llength $loads] / 2}]]
if {$idxmode eq "cmp"} { set cload [lindex $loads 0] }
set s0 [lindex $slews 0]
set rmax [expr {[lindex $slews end] / 0.6}]
# half period: the corner's, at least the slowest ramp plus 1.5 ns so every edge settles
set H [expr {max([dict get $c char_half] * 1e9, $rmax + 1.5)}]
set t1 [expr {$rmax + 0.5}]
# where the CPU goes: phase NAME charges the ngspice CPU seconds, transients and time points
# since the previous call of phase (dict ::phases: name -> {cpu transients points}; points counted
# with OCTIM_SEQ_PROFILE set only)
set phases {}; set phase_last {0 0 0}
proc phase {name} {
    set now [list [ses_cpu $::sp] $::ses_ntran $::ses_npts]
    set d [lmap a $now b $::phase_last {expr {$a - $b}}]
    if {[dict exists $::phases $name]} { set d [lmap a $d b [dict get $::phases $name] {expr {$a + $b}}] }
    dict set ::phases $name $d
    set ::phase_last $now
}
# measurement results are ns / pJ
proc ns {v} { return [expr {$v * 1e9}] }

# ---- the session ---------------------------------------------------------------------------------------
set wdir [file dirname $out]
lassign [bench_netlist $srcnet $wdir $cell] net ports
set deck [file join $wdir $cell.$corner.seq.spice]
seq_deck $deck $corner $net $ports $cell $ins [list $Q]
set sp [ses_open $deck]
phase load

# meas commands
proc m_delay {n a ae ta b be tb} { return "meas tran $n trig v($a) val=$::mid td=${ta}n $ae=1 targ v($b) val=$::mid td=${tb}n $be=1" }
proc m_tran {n o e t} {
    lassign [expr {$e eq "rise" ? {0.2 0.8} : {0.8 0.2}}] a b
    return "meas tran $n trig v($o) val=[expr {$a * $::vdd}] td=${t}n $e=1 targ v($o) val=[expr {$b * $::vdd}] td=${t}n $e=1"
}
proc m_energy {n a b} { return "meas tran $n integ i(Vpwr) from=${a}n to=${b}n" }
proc m_charge {n p a b} { return "meas tran $n integ i(V$p) from=${a}n to=${b}n" }
proc m_at {n p t} { return "meas tran $n find v($p) at=${t}n" }
proc m_max {n p a b} { return "meas tran $n max v($p) from=${a}n to=${b}n" }
proc m_min {n p a b} { return "meas tran $n min v($p) from=${a}n to=${b}n" }
proc dir {v} { return [expr {$v ? "rise" : "fall"}] }
# energy (pJ) drawn from VPWR by an integ of i(Vpwr)
proc pj {q} { return [expr {-$q * $::vdd * 1e12}] }
# default waves: every input static at 0 (the clear pin, if any, deasserted)
proc waves0 {} {
    set w {}
    foreach p $::ins { dict set w $p {0 {}} }
    if {$::R ne ""} { dict set w $::R {1 {}} }
    return $w
}

# ---- clock->output (and data->output, clear->output) NLDM tables --------------------------------------
# one transient per (slew, load); arcs: name -> edge -> {slew load} -> {delay transition energy}
# a point whose output edge did not finish within the half period is run again with it 3 x longer
proc nldm_point {s l} {
    if {[catch {nldm_run $s $l 1} r]} { set r [nldm_run $s $l 3] }
    return $r
}
proc nldm_run {s l stretch} {
    global type C D R Q s0 sp vdd
    set r [expr {$s / 0.6}]
    # half period of this point: the ramp, then a settling time that grows with the load (the
    # corner's char_half at the largest load) and with the cell's own delay DQ
    set H [expr {$r + $stretch * (0.3 + [dict get $::c char_half] * 1e9 * (0.3 + 0.7 * $l / [lindex $::loads end]) + max(0, 1.5 * $::DQ - 0.5))}]
    set t1 [expr {$r + 0.5}]
    set w [waves0]; set ms {}
    switch $type {
        ff {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            set ce {}
            foreach k {0 1 2 3} { set t [expr {$t1 + 2 * $k * $H}]; lappend ce [list $t $a $s] [list [expr {$t + $H}] $ia $s] }
            set t2 [expr {$t1 + 2 * $H}]; set t3 [expr {$t1 + 4 * $H}]; set t4 [expr {$t1 + 6 * $H}]
            dict set w $C [list $ia $ce]
            dict set w $D [list 0 [list [list [expr {$t1 + $H / 2}] 1 $s0] [list [expr {$t2 + $H / 2}] 0 $s0] [list [expr {$t3 + $H / 2}] 1 $s0]]]
            set ev [list clk rise $t2 [dir $a] clk fall $t3 [dir $a]]
            set tstop [expr {$t3 + 2 * $H}]
            if {$R ne ""} {
                set tr [expr {$t4 + 1.5 * $H}]
                dict set w $R [list 1 [list [list $tr 0 $s] [list [expr {$tr + $H}] 1 $s0]]]
                lappend ev clear fall $tr fall
                set tstop [expr {$tr + 1.5 * $H}]
            }
        }
        latch {
            set tv [dict get $::seq level]; set cl [expr {1 - $tv}]
            set t2 [expr {$t1 + 2 * $H}]; set t3 [expr {$t1 + 4 * $H}]
            dict set w $C [list $cl [list [list $t1 $tv $s0] [list [expr {$t1 + $H}] $cl $s0] [list $t2 $tv $s] [list [expr {$t2 + $H}] $cl $s0] [list $t3 $tv $s]]]
            dict set w $D [list 0 [list [list [expr {$t1 + 1.5 * $H}] 1 $s0] [list [expr {$t2 + 1.5 * $H}] 0 $s0] [list [expr {$t3 + $H}] 1 $s] [list [expr {$t3 + 2 * $H}] 0 $s]]]
            set ev [list gate rise $t2 [dir $tv] gate fall $t3 [dir $tv] data rise [expr {$t3 + $H}] rise data fall [expr {$t3 + 2 * $H}] fall]
            set tstop [expr {$t3 + 3 * $H}]
        }
        icg {
            dict set w $D {1 {}}
            dict set w $C [list 0 [list [list $t1 1 $s] [list [expr {$t1 + $H}] 0 $s]]]
            set ev [list clk rise $t1 rise clk fall [expr {$t1 + $H}] fall]
            set tstop [expr {$t1 + 2 * $H}]
        }
    }
    set i 0
    foreach {arc oe t trigedge} $ev {
        set trig [expr {$arc eq "data" ? $D : ($arc eq "clear" ? $R : $C)}]
        lappend ms [m_delay d$i $trig $trigedge [expr {$t - $r}] $::Q $oe [expr {$t - $r}]] [m_tran t$i $::Q $oe [expr {$t - $r / 2}]] \
            [m_energy e$i [expr {$t - $r / 2}] [expr {$t - $r / 2 + $H}]]
        incr i
    }
    set res [trial $sp $vdd $w $tstop $ms [list $::Q $l] [expr {$l < $::cload ? "10p" : $::NSTEP}]]
    set i 0; set out {}
    foreach {arc oe t trigedge} $ev {
        foreach k {d t e} { if {![dict exists $res $k$i]} { return -code error "seqchar: $::cell $arc $oe: no $k at slew $s load $l" } }
        set e [pj [dict get $res e$i]]
        if {$oe eq "rise"} { set e [expr {$e - $l * $vdd * $vdd}] }
        dict set out $arc $oe [list [ns [dict get $res d$i]] [expr {abs([ns [dict get $res t$i]])}] $e]
        incr i
    }
    return $out
}

# ---- input pin power and capacitance, leakage per state: tours of the state graph ---------------------
# pin power: for each input pin, each state where toggling it leaves the output static (the clear
# pin deasserted unless it is the pin), one rise and one fall at slew s: energy and pin charge.
proc static_states {p} {
    global seq ins
    set st0 [seq_start $seq $ins]
    set out {}
    dict for {k path} [seq_reach $seq $ins $st0] {
        set st [seq_walk $seq $st0 $path]
        if {$::R ne "" && $p ne $::R && [dict get $st $::R] == 0} continue
        if {[dict get $st $p] != 0} continue
        set a [seq_step $seq $st $p 1]; set b [seq_step $seq $a $p 0]
        if {[dict get $a q] eq [dict get $st q] && [dict get $b q] eq [dict get $st q]} { lappend out $k }
    }
    return $out
}
# walk the model and the waves together: apply a path of fast edges from time t; returns new t
proc walk {wv st path t gap} {
    upvar $wv w $st s
    foreach e $path {
        lassign $e p v
        dict set w $p [list [lindex [dict get $w $p] 0] [concat [lindex [dict get $w $p] 1] [list [list $t $v $::s0]]]]
        set s [seq_step $::seq $s $p $v]
        set t [expr {$t + $gap}]
    }
    return $t
}
# one transient per slew: pin -> {rise-energy fall-energy rise-charge fall-charge} averaged over
# the static states
proc pinpow_point {s} {
    global seq ins H sp vdd
    set r [expr {$s / 0.6}]
    set st [seq_start $seq $ins]
    set w {}; foreach p $ins { dict set w $p {0 {}} }
    set t [expr {$::t1}]
    set ms {}; set plan {}; set i 0
    foreach p $ins {
        foreach k [static_states $p] {
            set path [dict get [seq_reach $seq $ins $st] $k]
            set t [walk w st $path $t [expr {max(1.0, 2 * $::DQ)}]]
            set t [expr {$t + $r}]
            foreach v {1 0} {
                dict set w $p [list [lindex [dict get $w $p] 0] [concat [lindex [dict get $w $p] 1] [list [list $t $v $s]]]]
                set st [seq_step $seq $st $p $v]
                lappend ms [m_energy e$i [expr {$t - $r / 2}] [expr {$t - $r / 2 + $H}]] [m_charge c$i $p [expr {$t - $r / 2}] [expr {$t - $r / 2 + $H}]]
                lappend plan [list $i $p $v]
                incr i
                set t [expr {$t + $H}]
            }
        }
    }
    set res [trial $sp $vdd $w $t $ms [list $::Q $::cload]]
    set out {}
    foreach pl $plan {
        lassign $pl i p v
        foreach k {e c} { if {![dict exists $res $k$i]} { return -code error "seqchar: $::cell pin power $p: no $k$i" } }
        dict lappend out $p,$v [list [pj [dict get $res e$i]] [expr {abs([dict get $res c$i]) / $vdd * 1e12}]]
    }
    set avg {}
    foreach p $ins {
        set fig {}
        foreach v {1 0} {
            set l [dict get $out $p,$v]
            lappend fig [expr {[::tcl::mathop::+ {*}[lmap x $l {lindex $x 0}]] / [llength $l]}]
            lappend fig [expr {[::tcl::mathop::+ {*}[lmap x $l {lindex $x 1}]] / [llength $l]}]
        }
        # {rise-energy rise-cap fall-energy fall-cap}
        dict set avg $p $fig
    }
    return $avg
}
# leakage: the tour of every known state, each held 50 us with 1 us steps (internal nodes of a held
# state settle over microseconds; large steps make the transient a sequence of DC solutions that
# keep the state), VPWR current averaged over 10 us ending 1 us before the next change; abstol
# tightened to 1e-15 A for this run only (leakage is pA)
proc leakage {} {
    global seq ins sp vdd
    set st [seq_start $seq $ins]
    set w {}; foreach p $ins { dict set w $p {0 {}} }
    set t [expr {$::t1 + 3}]; set ms {}; set keys {}; set i 0
    foreach step [seq_tour $seq $ins $st] {
        lassign $step path k
        set t [walk w st $path $t [expr {max(1.0, 2 * $::DQ)}]]
        lappend ms "meas tran l$i avg i(Vpwr) from=[expr {$t + 39000}]n to=[expr {$t + 49000}]n"
        lappend keys $k
        set t [expr {$t + 50000}]; incr i
    }
    ses_cmd $sp "option abstol=1e-15 chgtol=1e-18"
    set res [trial $sp $vdd $w [expr {$t + 1}] $ms {} 1u]
    ses_cmd $sp "option abstol=1e-12 chgtol=1e-14"
    set out {}; set i 0
    foreach k $keys {
        if {![dict exists $res l$i]} { return -code error "seqchar: $::cell leakage state $k not measured" }
        # nW
        lappend out $k [expr {-[dict get $res l$i] * $vdd * 1e9}]
        incr i
    }
    return $out
}

# ---- constraints by bisection ---------------------------------------------------------------------------
# half period of a constraint trial: the slower ramp plus half the corner's settling time, or
# twice the cell's delay DQ if that is longer
proc hc {cs ds} { return [expr {max($cs, $ds) / 0.6 + max([dict get $::c char_half] * 0.5e9, 2 * $::DQ + 0.3)}] }
# ---------------------------------------------------------------------------
# the smallest x in [lo, hi] where the margin {*}g x passes (<= 0; "" is a failure with no
# figure). pass(hi) is known; if pass(lo) holds, lo is returned. Fewer trials than a plain
# bisection: (1) the bracket grows from guess by st (doubling): with a guess predicted from the
# neighbouring table points (con_guess) st is TOL, so a guess within TOL closes in two trials;
# (2) inside the bracket, when both ends carry a margin and the fail side's is under 0.5 (captured
# but pushed out more than 10 %; not the step of a stay criterion, where a failure moves the output
# by most of VDD), the next trial is the secant (false position, Illinois-damped) on the margin,
# kept TOL/2 inside the bracket; else the midpoint. Stops when the bracket is below TOL ns.
# Every trial is counted in ::NTRIAL.
proc margin_at {g x} {
    incr ::NTRIAL
    set m [{*}$g $x]
    if {[info exists ::env(OCTIM_ROOT_DEBUG)]} { puts stderr "root [lrange $g 0 5] x $x margin $m" }
    return $m
}
proc passes {m} { return [expr {$m ne "" && $m <= 0}] }
proc root {g lo hi guess {st 0.03}} {
    global TOL
    set mlo ""; set mhi ""
    set x [expr {min(max($guess, $lo), $hi)}]
    set m [margin_at $g $x]
    if {[passes $m]} {
        set hi $x; set mhi $m
        while 1 {
            set y [expr {max($x - $st, $lo)}]
            set m [margin_at $g $y]
            if {[passes $m]} { set hi $y; set mhi $m; if {$y == $lo} { return $lo } } else { set lo $y; set mlo $m; break }
            set x $y; set st [expr {2 * $st}]
        }
    } else {
        set lo $x; set mlo $m
        while 1 {
            set y [expr {min($x + $st, $hi)}]
            if {$y == $hi} break
            set m [margin_at $g $y]
            if {[passes $m]} { set hi $y; set mhi $m; break } else { set lo $y; set mlo $m }
            set x $y; set st [expr {2 * $st}]
        }
    }
    set side ""
    while {$hi - $lo > $TOL} {
        if {$mlo ne "" && $mhi ne "" && $mlo > 0 && $mlo < 0.5 && $mlo > $mhi} {
            set x [expr {$hi - $mhi * ($hi - $lo) / ($mhi - $mlo)}]
            set x [expr {min(max($x, $lo + $TOL / 2.0), $hi - $TOL / 2.0)}]
        } else {
            set x [expr {($lo + $hi) / 2.0}]
        }
        set m [margin_at $g $x]
        if {[passes $m]} {
            set hi $x; set mhi $m
            if {$side eq "hi" && $mlo ne ""} { set mlo [expr {$mlo / 2.0}] }
            set side hi
        } else {
            set lo $x; set mlo $m
            if {$side eq "lo" && $mhi ne ""} { set mhi [expr {$mhi / 2.0}] }
            set side lo
        }
    }
    return $hi
}
# the guess for a constraint at table point (i, j) (clock slew i, data slew j) from the points
# already found (dict v: {i j} -> value, filled row by row): the row above shifted by this row's
# first point (tight step), else the left neighbour or the first value of the previous
# kind/edge (loose step). Returns {guess step}
proc con_guess {v i j first} {
    global TOL
    if {$i > 0 && $j > 0} {
        return [list [expr {[dict get $v [list [expr {$i - 1}] $j]] + [dict get $v [list $i 0]] - [dict get $v [list [expr {$i - 1}] 0]]}] $TOL]
    }
    if {$j > 0} { return [list [dict get $v [list $i [expr {$j - 1}]]] 0.02] }
    if {$i > 0} { return [list [dict get $v [list [expr {$i - 1}] 0]] 0.02] }
    return [list $first 0.03]
}
# one constraint trial: kind setup|hold|recovery|removal, e data edge (rise/fall), cs clock slew,
# ds data slew, x the offset (ns; before the capture edge for setup/recovery, after it for hold/removal).
# Returns the margin (see margin); ref: the relaxed delay ("" to measure it)
proc con_trial {kind e cs ds ref x} {
    global type C D R Q s0 sp vdd
    set H [hc $cs $ds]
    set v [expr {$e eq "rise"}]
    set rc [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set w [waves0]
    # the preparing clock edges are fast: capture at t1, back at tf; the test edge t2 leaves room
    # for the data edge at its earliest (0.6 H before) after the preparation has settled (2 DQ)
    set t1 0.3; set tf [expr {$t1 + max(0.25 * [dict get $::c char_half] * 1e9, 1.5 * $::DQ + 0.2)}]
    set t2 [expr {max($tf + $rc + 0.8, $t1 + max(0.8, 2 * $::DQ) + 0.6 * $H + ($rd + $rc) / 2)}]
    set tstop [expr {$t2 + $H}]
    set ms {}
    # must: switch (output to value tv, delay from reference pin edge) or stay (output at value tv)
    switch $type {
        ff {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            dict set w $C [list $ia [list [list $t1 $a $s0] [list $tf $ia $s0] [list $t2 $a $cs]]]
            set refp $C; set refe [dir $a]; set reft $t2
            switch $kind {
                setup { dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 - $x}] $v $ds]]]; set must switch; set tv $v }
                hold {
                    dict set w $D [list $v [list [list [expr {$t1 + 0.4}] [expr {1 - $v}] $s0] [list [expr {$t2 + $x}] $v $ds]]]
                    set must switch; set tv [expr {1 - $v}]
                }
                recovery { dict set w $D {1 {}}; dict set w $R [list 0 [list [list [expr {$t2 - $x}] 1 $ds]]]; set must switch; set tv 1 }
                removal { dict set w $D {1 {}}; dict set w $R [list 0 [list [list [expr {$t2 + $x}] 1 $ds]]]; set must stay; set tv 0 }
            }
        }
        latch {
            set tv0 [dict get $::seq level]
            dict set w $C [list [expr {1 - $tv0}] [list [list $t1 $tv0 $s0] [list $t2 [expr {1 - $tv0}] $cs]]]
            switch $kind {
                setup {
                    dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 - $x}] $v $ds]]]
                    set must switch; set tv $v; set refp $D; set refe $e; set reft [expr {$t2 - $x}]
                }
                hold { dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 + $x}] $v $ds]]]; set must stay; set tv [expr {1 - $v}] }
            }
        }
        icg {
            dict set w $C [list 0 [list [list $t1 1 $s0] [list $tf 0 $s0] [list $t2 1 $cs]]]
            set refp $C; set refe rise; set reft $t2
            set at [expr {$kind eq "setup" ? $t2 - $x : $t2 + $x}]
            dict set w $D [list [expr {1 - $v}] [list [list $at $v $ds]]]
            # setup: the new value decides; hold: the old one
            set tv [expr {$kind eq "setup" ? $v : 1 - $v}]
            set must [expr {$tv ? "switch" : "stay"}]
        }
    }
    set r [expr {max($rc, $ds / 0.6)}]
    if {$must eq "switch"} {
        lappend ms [m_delay d $refp $refe [expr {$reft - $r}] $Q [dir $tv] [expr {$reft - $r}]] [m_at f $Q [expr {$tstop - 0.05}]]
    } else {
        lappend ms [m_max mx $Q [expr {$t2 - $rc}] $tstop] [m_min mn $Q [expr {$t2 - $rc}] $tstop]
    }
    set res [trial $sp $vdd $w $tstop $ms [list $Q $::cload] $::CSTEP]
    return [margin $res $must $tv $ref]
}
# the margin of a trial (<= 0: pass): switch: delay - 1.1 x the relaxed delay ref (ref "": the
# delay itself), "" when the output did not reach its value; stay: the excursion - 10 % of VDD
proc margin {res must tv ref} {
    global vdd
    if {$must eq "switch"} {
        if {![dict exists $res d] || ![dict exists $res f]} { return "" }
        set d [ns [dict get $res d]]
        if {abs([dict get $res f] - $tv * $vdd) >= 0.1 * $vdd || $d <= 0} { return "" }
        return [expr {$ref eq "" ? $d : $d - 1.1 * $ref}]
    }
    set dev [expr {$tv ? $vdd - [dict get $res mn] : [dict get $res mx]}]
    return [expr {$dev - 0.1 * $vdd}]
}
# one constraint value at (cs, ds): root of the margin over +-0.6 H; setup/recovery: smallest
# offset before the edge; hold/removal: smallest offset after it
proc con_value {kind e cs ds guess {st 0.03}} {
    set big [expr {0.6 * [hc $cs $ds]}]
    # the relaxed reference depends on the clock slew only (the data edge is far away), except for
    # a latch's setup (its D->Q delay): measured once per key
    set key [list $kind $e $cs [expr {$::type eq "latch" ? $ds : ""}]]
    if {![info exists ::refs($key)]} { phase cons:$kind; set ::refs($key) [con_trial $kind $e $cs $ds "" $big]; phase ref:$kind }
    set ref $::refs($key)
    if {$ref eq "" || ($kind in {removal} || ($::type eq "latch" && $kind eq "hold")) && $ref > 0} {
        return -code error "seqchar: $::cell $kind $e: fails even at ${big} ns (cs $cs ds $ds)"
    }
    return [root [list con_trial $kind $e $cs $ds $ref] [expr {-$big}] $big $guess $st]
}

# ---- min pulse width ------------------------------------------------------------------------------------
# kind: active (ff: the phase after the active edge; latch: transparent; icg: CLK low) | inactive
# (ff only) | clear (the clear pin's asserted pulse). Returns the margin (see margin)
proc mpw_trial {kind cs ref pw} {
    global type C D R Q s0 sp vdd
    set H [hc $cs $cs]; set t1 [expr {$cs / 0.6 + 0.5}]
    set w [waves0]
    set t2 [expr {$t1 + 3 * $H}]
    set tstop [expr {$t2 + $pw + $H}]
    set must switch; set tv 1; set refp $C
    switch $type/$kind {
        ff/active {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            dict set w $C [list $ia [list [list $t1 $a $cs] [list [expr {$t1 + $H}] $ia $cs] [list $t2 $a $cs] [list [expr {$t2 + $pw}] $ia $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + 1.5 * $H}] 1 $s0]]]
            set refe [dir $a]
        }
        ff/inactive {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            dict set w $C [list $ia [list [list $t1 $a $cs] [list [expr {$t2 - $pw}] $ia $cs] [list $t2 $a $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H}] 1 $s0]]]
            set refe [dir $a]; set tstop [expr {$t2 + $H}]
        }
        ff/clear {
            set a [expr {[dict get $::seq edge] eq "rise"}]
            dict set w $C [list [expr {1 - $a}] [list [list $t1 $a $s0]]]
            dict set w $D {1 {}}
            dict set w $R [list 1 [list [list $t2 0 $cs] [list [expr {$t2 + $pw}] 1 $cs]]]
            set must stay0
        }
        latch/active {
            set tv0 [dict get $::seq level]; set cl [expr {1 - $tv0}]
            dict set w $C [list $cl [list [list $t1 $tv0 $s0] [list [expr {$t1 + $H}] $cl $s0] [list $t2 $tv0 $cs] [list [expr {$t2 + $pw}] $cl $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + 1.5 * $H}] 1 $s0]]]
            set refe [dir $tv0]
        }
        icg/active {
            dict set w $C [list 0 [list [list $t1 1 $cs] [list [expr {$t2 - $pw}] 0 $cs] [list $t2 1 $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H / 2}] 1 $s0]]]
            set refe rise; set tstop [expr {$t2 + $H}]
        }
    }
    set rc [expr {$cs / 0.6}]
    if {$must eq "stay0"} {
        set res [trial $sp $vdd $w $tstop [list [m_max mx $Q [expr {$tstop - 0.5}] $tstop]] [list $Q $::cload] $::CSTEP]
        return [margin $res stay 0 ""]
    }
    set res [trial $sp $vdd $w $tstop [list [m_delay d $refp $refe [expr {$t2 - $rc}] $Q [dir $tv] [expr {$t2 - $rc}]] [m_at f $Q [expr {$tstop - 0.05}]]] [list $Q $::cload] $::CSTEP]
    return [margin $res switch $tv $ref]
}
# the narrowest pulse (50 %-50 %) that works, not below the ramp of the slew (a pulse must reach
# the rail); root between that and 1.5 H
proc mpw_value {kind cs guess} {
    set H [hc $cs $cs]
    set lo [expr {$cs / 0.6 + 0.001}]
    phase mpw:$kind
    set ref [mpw_trial $kind $cs "" [expr {1.5 * $H}]]
    phase ref:mpw
    if {$kind ne "clear" && $ref eq ""} { return -code error "seqchar: $::cell min pulse $kind: no output change at [expr {1.5 * $H}] ns" }
    return [root [list mpw_trial $kind $cs $ref] $lo [expr {1.5 * $H}] $guess]
}

# ---- energy per clock period at one condition (the kit comparison) ---------------------------------------
# clock period 2H at slew s, output load l: E per period with the data static (average of 0 and
# 1) and with the data toggling every period (the output toggles every period)
proc period_energy {s l} {
    global type C D R Q H t1 s0 sp vdd
    set n 4
    set out {}
    foreach mode {static0 static1 toggle} {
        set w [waves0]
        set act [expr {$type eq "ff" ? [dict get $::seq edge] eq "rise" : ($type eq "latch" ? [dict get $::seq level] : 1)}]
        set ce {}; set de {}
        set dv [expr {$mode eq "static1" ? 1 : 0}]
        for {set k 0} {$k < $n + 1} {incr k} {
            set t [expr {$t1 + 2 * $k * $H}]
            lappend ce [list $t $act $s] [list [expr {$t + $H}] [expr {1 - $act}] $s]
            if {$mode eq "toggle"} { lappend de [list [expr {$t + 1.5 * $H}] [expr {($k + 1) % 2 ? 1 : 0}] $s] }
        }
        dict set w $C [list [expr {1 - $act}] $ce]
        dict set w $D [list $dv $de]
        set a [expr {$t1 + 2 * $H - $s / 1.2}]; set b [expr {$a + 2 * $H * ($n - 1)}]
        set res [trial $sp $vdd $w [expr {$b + 0.1}] [list [m_energy e $a $b]] [list $Q $l]]
        if {![dict exists $res e]} { return -code error "seqchar: $::cell period energy $mode not measured" }
        dict set out $mode [expr {[pj [dict get $res e]] / ($n - 1)}]
    }
    return [dict create static [expr {([dict get $out static0] + [dict get $out static1]) / 2}] toggle [dict get $out toggle]]
}

# the cell's own delay DQ (ns): the slowest arc at the first slew and the middle load, measured
# with generous timing; the benches' settling times grow with it (slow cells need longer phases)
set DQ [expr {[dict get $c char_half] * 1e9}]
set dq 0
dict for {arc es} [nldm_point $s0 $cload] { dict for {oe v} $es { set dq [expr {max($dq, [lindex $v 0])}] } }
set DQ $dq
phase probe

# a caller that wants the procs and the session only (char/verify_seq.tcl) stops here
if {[info exists ::seqchar_procs_only]} return

# ---- run everything -----------------------------------------------------------------------------------
set fig [dict create cell $cell corner $corner area $area slews $slews loads $loads cslews $cslews cload $cload spec $spec]
dict set fig dq $DQ
set arcs {}
foreach s $slews {
    foreach l $loads {
        dict for {arc es} [nldm_point $s $l] {
            dict for {oe v} $es { dict set arcs $arc $oe [list $s $l] $v }
        }
    }
}
dict set fig arcs $arcs
phase nldm
# input pin power over the constraint slews (it hardly depends on the slew; 3 runs, not 7)
set pp {}
foreach s $cslews { dict set pp $s [pinpow_point $s] }
dict set fig pinpow $pp
phase pinpow
if {$idxmode eq "cmp"} { dict set fig leak {} } else { dict set fig leak [leakage] }
phase leak
set cons {}
set kinds {setup hold}
if {$R ne "" && $idxmode ne "cmp"} { lappend kinds recovery removal }
set NTRIAL 0
foreach kind $kinds {
    set first 0
    foreach e [expr {$kind in {recovery removal} ? "rise" : "rise fall"}] {
        set v {}; set i -1
        foreach cs $cslews {
            incr i; set j -1
            foreach ds $cslews {
                incr j
                lassign [con_guess $v $i $j $first] g st
                dict set v [list $i $j] [con_value $kind $e $cs $ds $g $st]
                dict set cons $kind $e [list $cs $ds] [dict get $v [list $i $j]]
            }
        }
        phase cons:$kind
        set first [dict get $v {0 0}]
    }
}
dict set fig con_trials $NTRIAL
dict set fig cons $cons
set mpw {}
set mk [expr {$type eq "ff" ? "active inactive" : "active"}]
if {$R ne ""} { lappend mk clear }
if {$idxmode eq "cmp"} { set mk {} }
foreach k $mk { set g 0; foreach cs $cslews { set g [mpw_value $k $cs $g]; dict set mpw $k $cs $g }; phase mpw:$k }
dict set fig mpw $mpw
# energy per clock period at the comparison condition (char/seq_kit.tcl)
dict set fig period [period_energy [dict get $octim_seq_cmp slew] [dict get $octim_seq_cmp load]]
phase period
dict set fig cpu_parts $phases
set cpu [ses_cpu $sp]
ses_close $sp
dict set fig cpu $cpu
set f [open $out.dict w]; puts $f $fig; close $f
set f [open $out.cpu w]; puts $f [format %.1f $cpu]; close $f
set f [open $out w]
if {$idxmode eq "cmp"} {
    puts $f "/* $cell $corner: comparison figures only, in $out.dict (char/seqchar.tcl cmp) */"
} else {
    puts -nonewline $f [seq_lib_cell $fig]
}
close $f
