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
# moves more than 10 % of VDD. Search (root): a bracket grown from a guess (con_guess, from the
# table points found), closed to 5 ps by predictions of the root (root_model) and bisection.
# Where the CPU goes and what was done about it: README.md "Sequential characterisation", "Speed".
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
# the first edge of the pin power, leakage and period benches: after the slowest ramp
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
# the settling time after an edge that no figure is measured on (ns): twice the cell's delay DQ
# plus 0.3 ns, after the ramp (the constraint trials' tails, the unmeasured halves of the NLDM
# transients, the pin power and period energy halves)
proc settle {} { return [expr {2 * $::DQ + 0.3}] }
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
# a point (slew, load): arc -> edge -> {delay transition energy}; the tables run one transient per
# load (nldm_tables); a point whose figures are not all there runs again on its own with its
# windows 3 x longer
proc nldm_point {s l {est {}}} {
    if {[catch {nldm_run $s $l 1 $est} r]} { set r [nldm_run $s $l 3] }
    return $r
}
# one point in a transient of its own: arc -> edge -> {delay transition energy}
proc nldm_run {s l stretch {est {}}} {
    set r [lindex [nldm_sim $l [list $s] [list [nldm_windows $s $l $stretch $est]]] 0]
    if {[lindex $r 0] eq "error"} { return -code error [lindex $r 1] }
    return $r
}
# the windows {H Hs} of a point: H, of a measured edge (its energy window): the ramp, then a
# settling time that grows with the load (the corner's char_half at the largest load) and with the
# cell's own delay DQ; with est {delay transition} (ns) of the point's slowest output edge (from
# larger loads at this slew), at most twice the time for it to settle (delay and 3 transitions:
# the data edge half a window in comes after it), not under settle: the energy window ends on a
# settled cell, not later. Hs, of the edges that only prepare the next (at most H): ramp and settle
proc nldm_windows {s l stretch {est {}}} {
    set r [expr {$s / 0.6}]
    set H [expr {$r + $stretch * (0.3 + [dict get $::c char_half] * 1e9 * (0.3 + 0.7 * $l / [lindex $::loads end]) + max(0, 1.5 * $::DQ - 0.5))}]
    if {[llength $est] == 2} {
        lassign $est de te
        set H [expr {min($H, $r + max([settle], 2 * ($de + 3 * $te)))}]
    }
    return [list $H [expr {min($H, $r + $stretch * [settle])}]]
}
# the edges of one point at slew s in a transient, from t0 (the first point: t0 = 0; else where the
# previous point ended, with Q at 0 and the inputs as the previous point left them); win {H Hs}.
# Returns {edges ev tend}: edges pin -> list of {t v slew}, ev the measured events
# {arc output-edge t trigger-edge ...}, tend where the next point may start
proc nldm_seg {s win t0} {
    global type C D R s0
    lassign $win H Hs
    set r [expr {$s / 0.6}]
    set first [expr {$t0 == 0}]
    set t1 [expr {$r + 0.5}]
    set e {}
    switch $type {
        ff {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            # Q known at 0 first: with a clear pin, held clear from the start (DC) and released at
            # t1 (D at 1 all along); else t1 captures D = 0 and D rises half a window later. Then
            # active edges t2 capture D = 1 (Q rises), t3 D = 0 (Q falls); with a clear pin, t4
            # D = 1 again and the clear pulse at tr. D changes half a window after t2 and t3.
            # Every output edge has H to settle before the next edge, every other half Hs. A
            # later point starts with Q at 0 (cleared, or captured at t3) and D at 1.
            if {$first} {
                if {$R ne ""} {
                    dict lappend e $R [list $t1 1 $s0]; set t0 $t1
                } else {
                    dict lappend e $C [list $t1 $a $s] [list [expr {$t1 + $H}] $ia $s]
                    dict lappend e $D [list [expr {$t1 + $H / 2}] 1 $s0]
                    set t0 [expr {$t1 + $H}]
                }
            }
            set t2 [expr {$t0 + $Hs}]; set t3 [expr {$t2 + $H + $Hs}]; set t4 [expr {$t3 + $H + $Hs}]
            foreach t [list $t2 $t3] { dict lappend e $C [list $t $a $s] [list [expr {$t + $H}] $ia $s] }
            dict lappend e $D [list [expr {$t2 + $H / 2}] 0 $s0] [list [expr {$t3 + $H / 2}] 1 $s0]
            set ev [list clk rise $t2 [dir $a] clk fall $t3 [dir $a]]
            set tend [expr {$t3 + $H}]
            if {$R ne ""} {
                dict lappend e $C [list $t4 $a $s] [list [expr {$t4 + $H}] $ia $s]
                # (the clear edge half a window after the clock's: at a slow slew the ramps overlap, so
                # the clear's window holds the same share of the clock edge as before: 1.5 H)
                set tr [expr {$t4 + 1.5 * $H}]
                dict lappend e $R [list $tr 0 $s] [list [expr {$tr + $H}] 1 $s0]
                lappend ev clear fall $tr fall
                set tend [expr {$tr + $H}]
            }
        }
        latch {
            set tv [dict get $::seq level]; set cl [expr {1 - $tv}]
            # open at t1 (Q follows D = 0), closed, D = 1; open at t2 (Q rises), closed, D = 0;
            # open at t3 (Q falls), then D rises and falls while open, closed at the end. Every
            # output edge has H to settle before the next edge, every other half Hs. A later point
            # starts closed with Q and D at 0.
            if {$first} {
                dict lappend e $C [list $t1 $tv $s0] [list [expr {$t1 + $H}] $cl $s0]
                set t0 [expr {$t1 + $H}]
            }
            set t2 [expr {$t0 + $Hs}]; set t3 [expr {$t2 + $H + $Hs}]
            dict lappend e $C [list $t2 $tv $s] [list [expr {$t2 + $H}] $cl $s0] [list $t3 $tv $s] [list [expr {$t3 + 3 * $H}] $cl $s0]
            dict lappend e $D [list [expr {$t0 + 0.5 * $Hs}] 1 $s0] [list [expr {$t2 + $H + 0.5 * $Hs}] 0 $s0] [list [expr {$t3 + $H}] 1 $s] [list [expr {$t3 + 2 * $H}] 0 $s]
            set ev [list gate rise $t2 [dir $tv] gate fall $t3 [dir $tv] data rise [expr {$t3 + $H}] rise data fall [expr {$t3 + 2 * $H}] fall]
            set tend [expr {$t3 + 3 * $H}]
        }
        icg {
            # GATE at 1: the clock's rise and fall pass to GCLK (one point per transient: after
            # another point the delays read up to 1.6 % short, after Hs as after H)
            set tc [expr {$first ? $t1 : $t0 + $Hs}]
            dict lappend e $C [list $tc 1 $s] [list [expr {$tc + $H}] 0 $s]
            set ev [list clk rise $tc rise clk fall [expr {$tc + $H}] fall]
            set tend [expr {$tc + 2 * $H - $r / 2}]
        }
    }
    return [list $e $ev $tend]
}
# one transient at load l through the points at slews ss with windows wins (each {H Hs}): a list
# of arc -> edge -> {delay transition energy} per point, or {error message} for a point whose
# figures are not all there
proc nldm_sim {l ss wins} {
    global type C D R Q sp vdd
    # the inputs at the start (see nldm_seg): the clock inactive (a latch closed); a flop with a
    # clear pin held clear with D at 1; an icg's GATE at 1
    set w [waves0]
    switch $type {
        ff {
            dict set w $C [list [expr {[dict get $::seq edge] eq "rise" ? 0 : 1}] {}]
            if {$R ne ""} { dict set w $R {0 {}}; dict set w $D {1 {}} }
        }
        latch { dict set w $C [list [expr {1 - [dict get $::seq level]}] {}] }
        icg { dict set w $D {1 {}} }
    }
    set t0 0; set ms {}; set evs {}; set i 0
    foreach s $ss win $wins {
        lassign [nldm_seg $s $win $t0] e ev t0
        dict for {p es} $e { dict set w $p [list [lindex [dict get $w $p] 0] [concat [lindex [dict get $w $p] 1] $es]] }
        set r [expr {$s / 0.6}]; set H [lindex $win 0]
        foreach {arc oe t trigedge} $ev {
            set trig [expr {$arc eq "data" ? $D : ($arc eq "clear" ? $R : $C)}]
            lappend ms [m_delay d$i $trig $trigedge [expr {$t - $r}] $Q $oe [expr {$t - $r}]] [m_tran t$i $Q $oe [expr {$t - $r / 2}]] \
                [m_energy e$i [expr {$t - $r / 2}] [expr {$t - $r / 2 + $H}]]
            incr i
        }
        lappend evs $ev
    }
    # (an icg's last window ends half a ramp before its clock edge would)
    if {$type eq "icg"} { set t0 [expr {$t0 + $r / 2}] }
    set res [trial $sp $vdd $w $t0 $ms [list $Q $l] [expr {$l < $::cload ? "10p" : $::NSTEP}]]
    set i 0; set outs {}
    foreach s $ss ev $evs {
        set out {}
        foreach {arc oe t trigedge} $ev {
            foreach k {d t e} {
                if {![dict exists $res $k$i] && [lindex $out 0] ne "error"} { set out [list error "seqchar: $::cell $arc $oe: no $k at slew $s load $l"] }
            }
            if {[lindex $out 0] ne "error"} {
                set e [pj [dict get $res e$i]]
                if {$oe eq "rise"} { set e [expr {$e - $l * $vdd * $vdd}] }
                dict set out $arc $oe [list [ns [dict get $res d$i]] [expr {abs([ns [dict get $res t$i]])}] $e]
            }
            incr i
        }
        lappend outs $out
    }
    return $outs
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
    global seq ins sp vdd
    set r [expr {$s / 0.6}]
    # each edge's window: its ramp and settle (no output edge follows)
    set H [expr {$r + [settle]}]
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
    # time step: 10 ps on the fastest ramps (a 17 ps edge: the charge reads up to 5 % off at 20 ps),
    # 20 ps from a 0.05 ns slew on (the pin capacitances within 0.5 % of those at 10 ps)
    set res [trial $sp $vdd $w $t $ms [list $::Q $::cload] [expr {$s < 0.05 ? "10p" : "20p"}]]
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
# figure). pass(hi) is assumed; if pass(lo) holds, lo is returned; else the search ends when a
# passing x and a failing one are TOL or less apart and returns the passing one (as a plain
# bisection to TOL would: the root is within TOL below the result). The trials:
# (1) from guess, a bracket grown by st (doubling) until one passes and one fails;
# (2) as soon as trials carry informative margins, the root predicted by root_model and the next
#     trial placed to close the search: TOL below the passing end when the root is predicted
#     within TOL of it (a failure there ends the search), TOL above the failing end likewise,
#     else 0.4 TOL to the side of the prediction that the last trials did not fall on;
# (3) else, and after two predictions that did not halve the bracket, the midpoint.
# off: the margin's offset ("" no model), see root_model; fam: the family whose slope a single
# informative trial borrows (the previous value's). Every trial is counted in ::NTRIAL.
proc margin_at {g x} {
    incr ::NTRIAL
    set m [{*}$g $x]
    if {[info exists ::env(OCTIM_ROOT_DEBUG)]} { puts stderr "root [lrange $g 0 5] x $x margin $m" }
    return $m
}
proc passes {m} { return [expr {$m ne "" && $m <= 0}] }
proc root {g lo hi guess {st 0.03} {off ""} {fam ""}} {
    global TOL
    set pts {}; set plo ""; set phi ""; set stale 0; set w0 ""; set last {}
    set x [expr {min(max($guess, $lo), $hi)}]
    while 1 {
        set m [margin_at $g $x]
        dict set pts $x $m
        if {[passes $m]} {
            if {$x == $lo} { return $lo }
            if {$phi eq "" || $x < $phi} { set phi $x }
            lappend last p
        } else {
            if {$plo eq "" || $x > $plo} { set plo $x }
            lappend last f
        }
        # failures only: growing upwards to hi (assumed to pass) closes the bracket
        if {$phi eq "" && $plo + $st >= $hi} { set phi $hi }
        if {$phi ne "" && $plo ne "" && $phi - $plo <= $TOL + 1e-9} { return $phi }
        set xs [root_model $pts $off $plo $phi $fam]
        # no bracket yet: a prediction further than the next doubling step is not trusted
        if {$xs ne "" && ($phi eq "" || $plo eq "")} {
            if {abs($xs - $x) > $st} { set xs "" }
        }
        # two predictions in a row that did not halve the bracket: bisect
        if {$phi ne "" && $plo ne ""} {
            if {$w0 ne "" && $phi - $plo > $w0 / 2.0} { incr stale } else { set stale 0; set w0 [expr {$phi - $plo}] }
            if {$stale >= 2} { set xs ""; set stale 0; set w0 "" }
        }
        if {$xs ne ""} {
            if {$phi ne "" && $phi - $xs < 0.9 * $TOL} {
                set x [expr {$phi - 0.98 * $TOL}]
            } elseif {$plo ne "" && $xs - $plo < 0.9 * $TOL} {
                set x [expr {$plo + 0.98 * $TOL}]
            } elseif {[lrange $last end-1 end] eq {p p}} {
                set x [expr {$xs - 0.4 * $TOL}]
            } else {
                set x [expr {$xs + 0.4 * $TOL}]
            }
            # with a bracket under 2 TOL any x in [phi - TOL, plo + TOL] closes it
            if {$phi ne "" && $plo ne "" && $phi - $plo < 2 * $TOL} {
                set x [expr {min(max($x, $phi - 0.98 * $TOL), $plo + 0.98 * $TOL)}]
            }
            set a [expr {$plo ne "" ? $plo + 0.1 * $TOL : $lo}]; set b [expr {$phi ne "" ? $phi - 0.1 * $TOL : $hi}]
            set x [expr {min(max($x, $a), $b)}]
        } elseif {$phi ne "" && $plo ne ""} {
            set x [expr {($plo + $phi) / 2.0}]
        } elseif {$phi ne ""} {
            set x [expr {max($phi - $st, $lo)}]
        } else {
            set x [expr {$plo + $st}]
        }
        if {$phi eq "" || $plo eq ""} { set st [expr {2 * $st}] }
    }
}
# the root predicted from the trials pts (x -> margin) inside the bracket (plo, phi) so far, or
# "". margin + off is the push-out of the output's delay (switch) or its excursion (stay), which
# passes at off; near the root it is exponential in x (measured: ln of the push-out of a setup
# trial is linear in the offset within 1 % over 90 ps, tau 35 ps; a latch's hold glitch likewise
# within 20 %). So y = ln((margin + off) / off) is fitted linearly in x, through the informative
# trials (0.15 off to 6 off: not lost in the numerical noise of a settled output, not a full
# flip) nearest y = 0 on either side (interpolation), else the two nearest on one side; with one
# informative trial, the slope of family fam's last fit, at most 4 TOL from that trial (root does
# not follow a prediction beyond its next doubling step while it has no bracket).
proc root_model {pts off plo phi fam} {
    global TOL
    if {$off eq "" || $off <= 0} { return "" }
    set ps {}; set fs {}
    dict for {x m} $pts {
        if {$m eq ""} continue
        set u [expr {$m + $off}]
        if {$u < 0.15 * $off || $u > 6 * $off} continue
        set y [expr {log($u / $off)}]
        if {$y <= 0} { lappend ps [list $x $y] } else { lappend fs [list $x $y] }
    }
    set ps [lsort -real -decreasing -index 1 $ps]; set fs [lsort -real -index 1 $fs]
    if {[llength $ps] && [llength $fs]} {
        set two [list [lindex $ps 0] [lindex $fs 0]]
    } else {
        set two [lrange [concat $ps $fs] 0 1]
    }
    if {![llength $two]} { return "" }
    lassign [lindex $two 0] x1 y1
    set b ""
    if {[llength $two] == 2} {
        lassign [lindex $two 1] x2 y2
        if {abs($x2 - $x1) > 2e-4 && ($y2 - $y1) / ($x2 - $x1) < 0} {
            set b [expr {($y2 - $y1) / ($x2 - $x1)}]
            dict set ::root_slopes $fam $b
        }
    }
    if {$b eq ""} {
        if {![dict exists $::root_slopes $fam]} { return "" }
        set b [dict get $::root_slopes $fam]
        set cap [expr {4 * $TOL}]
    } else {
        set cap ""
    }
    set xs [expr {$x1 - $y1 / $b}]
    if {$cap ne ""} { set xs [expr {min(max($xs, $x1 - $cap), $x1 + $cap)}] }
    if {($plo ne "" && $xs <= $plo) || ($phi ne "" && $xs >= $phi)} { return "" }
    return $xs
}
set root_slopes {}
# the guess for a constraint at table point (i, j) (clock slew i, data slew j) from the points
# already found (dict v: {i j} -> value, filled row by row) and prev, the same kind's table of the
# other data edge ("" for the first). Returns {guess step}:
#   interior: the row above shifted by this row's first point (step TOL; 10 ps from the third data
#     slew on, 20 ps where both slews are from the third on: measured on the six cells at tt and
#     ss, the guess is off by at most 5 and 12 ps at the second slews, median 2.5 and p90 11 ps at
#     the third data slew, median 17 and p90 75 ps where both are the third);
#   first row / column: the neighbour moved as prev moved there; without prev, as a constraint
#     moves with the ramps (r = slew / 0.6; measured on every table of the six cells at tt and
#     ss): a setup or recovery grows by 0.22 of the data ramp's growth from the first slew to
#     the second (0.024-0.046 ns), a hold or removal shrinks by it; later data ramp steps go on
#     at a share of the last step's slope (setup 0.85, hold 0.7, recovery and removal 1.05: the
#     step ratio was 7-13, 6-12 and 11-15 against 12.2 for the ramps); the first clock slew step
#     moves it 0.035 ns the other way (0.01-0.056), later ones keep the value above (-0.44 to
#     +0.40 ns: no rule);
#   (0, 0): the previous edge's, else 0.8 of the cell's delay before the edge (setup, recovery)
#     or 0.3 of it after (hold, removal) (measured 0.4-1.1 and 0.2-0.5).
proc con_guess {kind v i j prev} {
    global TOL DQ
    set sg [expr {[con_lead $kind 1] > 0 ? 1 : -1}]
    if {$i > 0 && $j > 0} {
        set st [expr {$i > 1 && $j > 1 ? 0.02 : ($j > 1 ? 0.01 : $TOL)}]
        return [list [expr {[dict get $v [list [expr {$i - 1}] $j]] + [dict get $v [list $i 0]] - [dict get $v [list [expr {$i - 1}] 0]]}] $st]
    }
    if {$i == 0 && $j == 0} {
        if {$prev ne ""} { return [list [dict get $prev {0 0}] 0.02] }
        return [list [expr {$sg > 0 ? 0.8 * $DQ : -0.3 * $DQ}] 0.03]
    }
    # the neighbour (left in the first row, above in the first column) and this step
    set k [expr {$i > 0 ? $i : $j}]
    set nb [expr {$i > 0 ? [list [expr {$i - 1}] 0] : [list 0 [expr {$j - 1}]]}]
    set n [dict get $v $nb]
    if {$prev ne ""} {
        return [list [expr {$n + [dict get $prev [list $i $j]] - [dict get $prev $nb]}] [expr {$k == 1 ? $TOL : 0.05}]]
    }
    if {$i > 1} { return [list $n 0.05] }
    if {$i == 1} { return [list [expr {$n - $sg * 0.035}] 0.01] }
    set r [lmap s $::cslews {expr {$s / 0.6}}]
    if {$j == 1} { return [list [expr {$n + $sg * 0.22 * ([lindex $r 1] - [lindex $r 0])}] 0.01] }
    set d [expr {$n - [dict get $v [list 0 [expr {$j - 2}]]]}]
    set g [expr {$n + [dict get {setup 0.85 hold 0.7 recovery 1.05 removal 1.05} $kind] * $d * ([lindex $r $j] - [lindex $r $j-1]) / ([lindex $r $j-1] - [lindex $r $j-2])}]
    return [list $g [expr {max(0.03, 0.15 * abs($g - $n))}]]
}
# the output's value at the end of a constraint trial (data edge e): a setup captures the new
# data value, a hold the old one, a recovery the data (1), a removal keeps the clear (0)
proc con_tv {kind e} {
    set v [expr {$e eq "rise"}]
    return [dict get [list setup $v hold [expr {1 - $v}] recovery 1 removal 0] $kind]
}
# what a constraint trial asks of the output: switch (to its new value, in time) or stay
proc con_must {kind e} {
    switch $::type {
        ff { return [expr {$kind eq "removal" ? "stay" : "switch"}] }
        latch { return [expr {$kind eq "hold" ? "stay" : "switch"}] }
        icg { return [expr {[con_tv $kind $e] ? "switch" : "stay"}] }
    }
}
# how far the data edge of a constraint trial leads the test edge (ns; negative: it follows)
proc con_lead {kind x} { return [expr {$kind in {setup recovery} ? $x : -$x}] }
# one constraint trial: kind setup|hold|recovery|removal, e data edge (rise/fall), cs clock slew,
# ds data slew, x the offset (ns; before the capture edge for setup/recovery, after it for hold/removal).
# Returns the margin (see margin); ref: the relaxed delay ("" to measure it)
proc con_trial {kind e cs ds ref x} {
    global type C D R Q s0 sp vdd
    set v [expr {$e eq "rise"}]
    set rc [expr {$cs / 0.6}]; set rd [expr {$ds / 0.6}]
    set w [waves0]
    # the preparing clock edges are fast: capture at t1, back at tf; the test edge t2 leaves room
    # for the data edge at its earliest (0.6 H before) after the preparation has settled (2 DQ).
    set H [hc $cs $ds]
    set t1 0.3; set tf [expr {$t1 + max(0.25 * [dict get $::c char_half] * 1e9, 1.5 * $::DQ + 0.2)}]
    set t2 [expr {max($tf + $rc + 0.8, $t1 + max(0.8, 2 * $::DQ) + 0.6 * $H + ($rd + $rc) / 2)}]
    # The trial ends H after t2 (near the root an output can move late: ending the trials 2 DQ +
    # 0.3 ns after the later ramp turned 17 failures of 2300 trials into passes on the six cells
    # at tt and ss, 14 of them removal), unless it has failed before (con_early)
    set tstop [expr {$t2 + $H}]
    set must [con_must $kind $e]; set tv [con_tv $kind $e]; set reft $t2
    set ms {}
    # must: switch (output to value tv, delay from reference pin edge) or stay (output at value tv)
    switch $type {
        ff {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            dict set w $C [list $ia [list [list $t1 $a $s0] [list $tf $ia $s0] [list $t2 $a $cs]]]
            set refp $C; set refe [dir $a]; set reft $t2
            switch $kind {
                setup { dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 - $x}] $v $ds]]] }
                hold {
                    dict set w $D [list $v [list [list [expr {$t1 + 0.4}] [expr {1 - $v}] $s0] [list [expr {$t2 + $x}] $v $ds]]]
                }
                recovery { dict set w $D {1 {}}; dict set w $R [list 0 [list [list [expr {$t2 - $x}] 1 $ds]]] }
                removal { dict set w $D {1 {}}; dict set w $R [list 0 [list [list [expr {$t2 + $x}] 1 $ds]]] }
            }
        }
        latch {
            set tv0 [dict get $::seq level]
            dict set w $C [list [expr {1 - $tv0}] [list [list $t1 $tv0 $s0] [list $t2 [expr {1 - $tv0}] $cs]]]
            switch $kind {
                setup {
                    dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 - $x}] $v $ds]]]
                    set refp $D; set refe $e; set reft [expr {$t2 - $x}]
                }
                hold { dict set w $D [list [expr {1 - $v}] [list [list [expr {$t2 + $x}] $v $ds]]] }
            }
        }
        icg {
            dict set w $C [list 0 [list [list $t1 1 $s0] [list $tf 0 $s0] [list $t2 1 $cs]]]
            set refp $C; set refe rise; set reft $t2
            set at [expr {$kind eq "setup" ? $t2 - $x : $t2 + $x}]
            dict set w $D [list [expr {1 - $v}] [list [list $at $v $ds]]]
        }
    }
    set r [expr {max($rc, $ds / 0.6)}]
    if {$must eq "switch"} {
        lappend ms [m_delay d $refp $refe [expr {$reft - $r}] $Q [dir $tv] [expr {$reft - $r}]] [m_at f $Q [expr {$tstop - 0.05}]]
    } else {
        lappend ms [m_max mx $Q [expr {$t2 - $rc}] $tstop] [m_min mn $Q [expr {$t2 - $rc}] $tstop]
    }
    set early [con_early $must $tv $ref $reft [expr {max($t2 + $rc / 2, $t2 - [con_lead $kind $x] + $rd / 2)}] $t2 $rc $ms]
    set res [trial $sp $vdd $w $tstop $ms [list $Q $::cload] $::CSTEP $early]
    return [margin $res $must $tv $ref]
}
# the early end of a trial (see trial) when its failure is certain before its end: an output that
# must switch has not crossed by 1.1 x the reference delay after the reference edge reft (0.3 ns
# later, and after the test edge's ramp); an output that must stay has moved more than 10 % of
# VDD by settle after the later ramp's end te. "" for a reference run. ms: the trial's meas.
proc con_early {must tv ref reft te t2 rc ms} {
    if {$must eq "switch"} {
        if {$ref eq ""} { return "" }
        set t [expr {max($t2 + $rc / 2, $reft + 1.1 * $ref) + 0.3}]
        return [dict create t $t meas [lrange $ms 0 0] decide [list early_late $ref]]
    }
    set t [expr {$te + [settle]}]
    return [dict create t $t meas [list [m_max mx $::Q [expr {$t2 - $rc}] $t] [m_min mn $::Q [expr {$t2 - $rc}] $t]] decide [list early_moved $tv]]
}
proc early_late {ref r} { return [expr {![dict exists $r d] || [ns [dict get $r d]] <= 0 || [ns [dict get $r d]] > 1.1 * $ref}] }
proc early_moved {tv r} { return [expr {[margin $r stay $tv ""] > 0}] }
# the margin of a trial (<= 0: pass): switch: delay - 1.1 x the relaxed delay ref (ref "": the
# delay itself), "" when the output did not reach its value; stay: the excursion - 10 % of VDD
proc margin {res must tv ref} {
    global vdd
    if {$must eq "switch" && [dict exists $res early]} {
        # failed early: the push-out so far (no f: the output had not settled)
        if {![dict exists $res d] || [ns [dict get $res d]] <= 0} { return "" }
        return [expr {[ns [dict get $res d]] - 1.1 * $ref}]
    }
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
    set fail "seqchar: $::cell $kind $e: fails even at ${big} ns (cs $cs ds $ds)"
    if {[con_must $kind $e] eq "stay"} {
        # the criterion needs no reference; that the relaxed trial passes is checked when the
        # search ends there (it assumes so)
        set x [root [list con_trial $kind $e $cs $ds ""] [expr {-$big}] $big $guess $st [expr {0.1 * $::vdd}] $kind/$e/$ds]
        if {$x >= $big && ![passes [con_trial $kind $e $cs $ds "" $big]]} { return -code error $fail }
        return $x
    }
    # the relaxed reference: the clock->output delay of the output's edge, which depends on the
    # clock slew only (the data edge is far away): measured once per edge and clock slew for
    # every kind (setup, hold, recovery: the same delay within 0.1 ps); a latch's setup is the
    # D->Q delay, once per kind, edge and both slews
    set key [expr {$::type eq "latch" ? [list $kind $e $cs $ds] : [list clk [con_tv $kind $e] $cs]}]
    if {![info exists ::refs($key)]} { phase cons:$kind; set ::refs($key) [con_trial $kind $e $cs $ds "" $big]; phase ref:$kind }
    set ref $::refs($key)
    if {$ref eq ""} { return -code error $fail }
    return [root [list con_trial $kind $e $cs $ds $ref] [expr {-$big}] $big $guess $st [expr {0.1 * $ref}] $kind/$e/$ds]
}

# ---- min pulse width ------------------------------------------------------------------------------------
# kind: active (ff: the phase after the active edge; latch: transparent; icg: CLK low) | inactive
# (ff only) | clear (the clear pin's asserted pulse). Returns the margin (see margin)
proc mpw_trial {kind cs ref pw} {
    global type C D R Q s0 sp vdd
    set H [hc $cs $cs]; set t1 [expr {$cs / 0.6 + 0.5}]
    set Hs [expr {min($H, $cs / 0.6 + [settle])}]
    set w [waves0]
    # t1 prepares (Q known), the pulse starts or ends at t2: after H for the output to settle and,
    # where the data changes after t1, Hs for it to reach the cell's first latch. The trial ends H
    # after the pulse (see con_trial)
    set tstop [expr {$pw + $H}]
    set must switch; set tv 1; set refp $C
    switch $type/$kind {
        ff/active {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            set t2 [expr {$t1 + $H + $Hs}]
            dict set w $C [list $ia [list [list $t1 $a $cs] [list [expr {$t1 + $H}] $ia $cs] [list $t2 $a $cs] [list [expr {$t2 + $pw}] $ia $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H / 2}] 1 $s0]]]
            set refe [dir $a]
        }
        ff/inactive {
            set a [expr {[dict get $::seq edge] eq "rise"}]; set ia [expr {1 - $a}]
            set t2 [expr {$t1 + 1.5 * $H + $pw}]
            dict set w $C [list $ia [list [list $t1 $a $cs] [list [expr {$t2 - $pw}] $ia $cs] [list $t2 $a $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H}] 1 $s0]]]
            set refe [dir $a]; set tstop $H
        }
        ff/clear {
            set a [expr {[dict get $::seq edge] eq "rise"}]
            set t2 [expr {$t1 + $H}]
            dict set w $C [list [expr {1 - $a}] [list [list $t1 $a $s0]]]
            dict set w $D {1 {}}
            dict set w $R [list 1 [list [list $t2 0 $cs] [list [expr {$t2 + $pw}] 1 $cs]]]
            set must stay0
        }
        latch/active {
            set tv0 [dict get $::seq level]; set cl [expr {1 - $tv0}]
            set t2 [expr {$t1 + $H + $Hs}]
            dict set w $C [list $cl [list [list $t1 $tv0 $s0] [list [expr {$t1 + $H}] $cl $s0] [list $t2 $tv0 $cs] [list [expr {$t2 + $pw}] $cl $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H + $Hs / 2}] 1 $s0]]]
            set refe [dir $tv0]
        }
        icg/active {
            set t2 [expr {$t1 + $H + $pw}]
            dict set w $C [list 0 [list [list $t1 1 $cs] [list [expr {$t2 - $pw}] 0 $cs] [list $t2 1 $cs]]]
            dict set w $D [list 0 [list [list [expr {$t1 + $H / 2}] 1 $s0]]]
            set refe rise; set tstop $H
        }
    }
    set tstop [expr {$t2 + $tstop}]
    set rc [expr {$cs / 0.6}]
    if {$must eq "stay0"} {
        set res [trial $sp $vdd $w $tstop [list [m_max mx $Q [expr {$tstop - 0.5}] $tstop]] [list $Q $::cload] $::CSTEP]
        return [margin $res stay 0 ""]
    }
    set ms [list [m_delay d $refp $refe [expr {$t2 - $rc}] $Q [dir $tv] [expr {$t2 - $rc}]] [m_at f $Q [expr {$tstop - 0.05}]]]
    set res [trial $sp $vdd $w $tstop $ms [list $Q $::cload] $::CSTEP [con_early switch $tv $ref $t2 $t2 $t2 $rc $ms]]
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
    set off [expr {$kind eq "clear" ? 0.1 * $::vdd : 0.1 * $ref}]
    return [root [list mpw_trial $kind $cs $ref] $lo [expr {1.5 * $H}] $guess 0.03 $off mpw/$kind]
}

# ---- energy per clock period at one condition (the kit comparison) ---------------------------------------
# clock period 2H at slew s, output load l: E per period with the data static (average of 0 and
# 1) and with the data toggling every period (the output toggles every period)
proc period_energy {s l} {
    global type C D R Q t1 s0 sp vdd
    # half period: the ramp and twice settle (the data edge comes in the middle of the inactive
    # half; the energies within 0.5 % of those with 5 ns halves)
    set H [expr {$s / 0.6 + 2 * [settle]}]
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
        # 20 ps steps: within 0.1 % of the energies at 10 ps
        set res [trial $sp $vdd $w [expr {$b + 0.1}] [list [m_energy e $a $b]] [list $Q $l] 20p]
        if {![dict exists $res e]} { return -code error "seqchar: $::cell period energy $mode not measured" }
        dict set out $mode [expr {[pj [dict get $res e]] / ($n - 1)}]
    }
    return [dict create static [expr {([dict get $out static0] + [dict get $out static1]) / 2}] toggle [dict get $out toggle]]
}

# the cell's own delay DQ (ns): the slowest arc at the first slew and the middle load, measured
# with generous timing (windows for a delay of a third of the corner's char_half; a slower cell's
# point runs again 3 x longer); the benches' settling times grow with it (slow cells need longer
# phases)
set DQ [expr {[dict get $c char_half] * 1e9 / 3}]
set dq 0
dict for {arc es} [nldm_point $s0 $cload] { dict for {oe v} $es { set dq [expr {max($dq, [lindex $v 0])}] } }
set DQ $dq
phase probe

# ---- the tables ----------------------------------------------------------------------------------------
# clock->output (data->output, clear->output) tables: arc -> edge -> {slew load} -> {delay transition energy}
# One transient per load through every slew (a point starts where the previous one settled, so
# only the first prepares the state; an icg's points one by one); loads from the largest down:
# each point's windows are sized from the slowest output edge of the two larger loads at its
# slew, extrapolated linearly in the load (at least half the nearer one's). A point of the chain
# without all its figures runs again on its own (nldm_run, windows 3 x longer).
proc nldm_tables {} {
    set arcs {}; set seen {}
    foreach l [lreverse $::loads] {
        set wins {}
        foreach s $::slews {
            set est {}
            if {[dict exists $seen $s] && [llength [dict get $seen $s]] >= 2} {
                lassign [lrange [dict get $seen $s] end-1 end] b a
                set u [expr {([lindex $a 0] - $l) / ([lindex $b 0] - [lindex $a 0])}]
                set est [lmap k {1 2} {expr {max(0.5 * [lindex $a $k], [lindex $a $k] - $u * ([lindex $b $k] - [lindex $a $k]))}}]
            }
            lappend wins [nldm_windows $s $l 1 $est]
        }
        # (an icg: one transient per point, see nldm_seg)
        if {$::type eq "icg"} {
            set rs [lmap s $::slews win $wins {lindex [nldm_sim $l [list $s] [list $win]] 0}]
        } else {
            set rs [nldm_sim $l $::slews $wins]
        }
        foreach s $::slews r $rs win $wins {
            if {[lindex $r 0] eq "error"} { set r [nldm_run $s $l 3] }
            set de 0; set te 0
            dict for {arc es} $r {
                dict for {oe v} $es {
                    dict set arcs $arc $oe [list $s $l] $v
                    set de [expr {max($de, [lindex $v 0])}]; set te [expr {max($te, [lindex $v 1])}]
                }
            }
            dict lappend seen $s [list $l $de $te]
        }
    }
    return $arcs
}
# constraint tables of the kinds: kind -> data edge -> {clock-slew data-slew} -> value (ns); the
# points row by row, each search starting from con_guess
proc con_tables {kinds} {
    set cons {}
    foreach kind $kinds {
        set prev ""
        foreach e [expr {$kind in {recovery removal} ? "rise" : "rise fall"}] {
            set v {}; set i -1
            foreach cs $::cslews {
                incr i; set j -1
                foreach ds $::cslews {
                    incr j
                    lassign [con_guess $kind $v $i $j $prev] g st
                    dict set v [list $i $j] [con_value $kind $e $cs $ds $g $st]
                    dict set cons $kind $e [list $cs $ds] [dict get $v [list $i $j]]
                }
            }
            phase cons:$kind
            set prev $v
        }
    }
    return $cons
}
# min pulse width tables of the kinds: kind -> clock slew -> width (ns), each search starting
# from the previous slew's width
proc mpw_tables {kinds} {
    set mpw {}
    foreach k $kinds { set g 0; foreach cs $::cslews { set g [mpw_value $k $cs $g]; dict set mpw $k $cs $g }; phase mpw:$k }
    return $mpw
}

# a caller that wants the procs and the session only (char/verify_seq.tcl) stops here
if {[info exists ::seqchar_procs_only]} return

# ---- run everything -----------------------------------------------------------------------------------
set fig [dict create cell $cell corner $corner area $area slews $slews loads $loads cslews $cslews cload $cload spec $spec]
dict set fig dq $DQ
dict set fig arcs [nldm_tables]
phase nldm
# input pin power over the constraint slews (it hardly depends on the slew; 3 runs, not 7)
set pp {}
foreach s $cslews { dict set pp $s [pinpow_point $s] }
dict set fig pinpow $pp
phase pinpow
if {$idxmode eq "cmp"} { dict set fig leak {} } else { dict set fig leak [leakage] }
phase leak
set kinds {setup hold}
if {$R ne "" && $idxmode ne "cmp"} { lappend kinds recovery removal }
set NTRIAL 0
dict set fig cons [con_tables $kinds]
dict set fig con_trials $NTRIAL
set mk [expr {$type eq "ff" ? "active inactive" : "active"}]
if {$R ne ""} { lappend mk clear }
if {$idxmode eq "cmp"} { set mk {} }
dict set fig mpw [mpw_tables $mk]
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
