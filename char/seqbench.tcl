# Pieces of the sequential benches (char/seqchar.tcl, char/verify_seq.tcl): one ngspice process
# driven through a pipe (a bisection needs the result of one transient before the next), PWL
# waveforms built from edge lists, and a Tcl model of ff / latch / icg cells that finds the
# states a cell can be in and a sequence of input changes that visits them.
source [file join [file dirname [info script]] bench.tcl]

# ---- the ngspice session -----------------------------------------------------------------------
# start ngspice in pipe mode on deck; returns the channel
proc ses_open {deck} {
    set p [open "|stdbuf -oL ngspice -p $deck 2>@1" r+]
    fconfigure $p -buffering line
    ses_cmd $p "set num_threads=1"
    return $p
}
# send one command and return its output (a marker echo closes the reply)
proc ses_cmd {p c} {
    puts $p $c
    puts $p "echo @@octim@@"
    set out ""
    while {[gets $p l] >= 0} {
        if {$l eq "@@octim@@"} { return $out }
        append out $l\n
    }
    return -code error "seqbench: ngspice ended during '$c': [string range $out end-400 end]"
}
# CPU seconds used so far by the ngspice process behind channel p (from /proc)
proc ses_cpu {p} {
    set pid [lindex [pid $p] end]
    if {[catch {open /proc/$pid/stat} f]} { return 0 }
    set s [read $f]; close $f
    set s [string range $s [expr {[string last ")" $s] + 2}] end]
    return [expr {([lindex $s 11] + [lindex $s 12]) / double([exec getconf CLK_TCK])}]
}
proc ses_close {p} { puts $p quit; catch {close $p} }
# transients run and their time points (the latter with OCTIM_SEQ_PROFILE set only)
set ses_ntran 0; set ses_npts 0

# ---- waveforms -----------------------------------------------------------------------------------
# PWL point list of a pin: starts at v0 (0/1), edges {t50 v slew} (ns, 20-80 % slew); vdd scales
proc pwl {vdd v0 edges} {
    set pts [list 0 [expr {$v0 * $vdd}]]
    set last 0; set v $v0
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t nv s
        set r [expr {$s / 0.6}]
        set a [expr {$t - $r / 2}]; set b [expr {$t + $r / 2}]
        if {$a <= $last} { return -code error "seqbench: edges overlap at $t ns ($edges)" }
        lappend pts ${a}n [expr {$v * $vdd}] ${b}n [expr {$nv * $vdd}]
        set last $b; set v $nv
    }
    return $pts
}
# one transient: waves is a dict pin -> {v0 edges}; meas a list of ngspice meas commands (their
# names are the keys of the returned dict; a failed meas is absent); load {pin pF}; step: the
# tran step (ngspice's largest step too). early {t T meas M decide CMD}: the transient pauses at
# T ns (ngspice `stop when`), the meas M run on what is there, and when {*}CMD on their results
# is true, those results (with key early) are returned; else it resumes to tstop (what it computed
# up to T is what a run without the pause computes)
proc trial {p vdd waves tstop meas {load {}} {step 10p} {early {}}} {
    dict for {pin w} $waves {
        ses_cmd $p "alter @V$pin\[pwl\] = \[ [pwl $vdd {*}$w] \]"
    }
    foreach {o l} $load { ses_cmd $p "alter Cl$o = ${l}p" }
    incr ::ses_ntran
    if {[llength $early] && [dict get $early t] < $tstop} {
        ses_cmd $p "stop when time > [dict get $early t]n"
        ses_cmd $p "tran $step ${tstop}n"
        # (their names changed: a meas result is a vector of the plot, and one named after a node
        # would replace that node's vector for the rest of the run)
        set r {}
        dict for {k v} [trial_meas $p [lmap m [dict get $early meas] {lreplace $m 2 2 pause_[lindex $m 2]}]] {
            dict set r [string range $k 6 end] $v
        }
        ses_cmd $p "delete all"
        if {[{*}[dict get $early decide] $r]} {
            trial_count $p
            ses_cmd $p "destroy all"
            dict set r early 1
            return $r
        }
        ses_cmd $p "resume"
    } else {
        ses_cmd $p "tran $step ${tstop}n"
    }
    trial_count $p
    set r [trial_meas $p $meas]
    ses_cmd $p "destroy all"
    return $r
}
# the results of meas commands: name -> value (a failed one absent)
proc trial_meas {p meas} {
    set r {}
    foreach m $meas {
        set out [ses_cmd $p $m]
        set name [lindex $m 2]
        if {[regexp -line "^[string tolower $name]\\s+=\\s+(\\S+)" [string tolower $out] -> v]} { dict set r $name $v }
    }
    return $r
}
# OCTIM_SEQ_PROFILE: count the time points of every transient (char/seqchar.tcl's phases)
proc trial_count {p} {
    if {[info exists ::env(OCTIM_SEQ_PROFILE)] && [regexp {=\s*(\S+)} [ses_cmd $p "print length(time)"] -> n]} {
        set ::ses_npts [expr {$::ses_npts + int($n)}]
    }
}
# the deck of a cell: models, supplies, one PWL source per input, a load on each output
proc seq_deck {file corner net ports cell ins outs} {
    set f [open $file w]
    puts $f "* $cell sequential bench, $corner (char/seqbench.tcl)"
    # the kit's sequential cells have special_nfet_01v8: the cut model file holds it as the kit's
    # whole library does (and ngspice reads it in 0.2 s instead of 5-10 s)
    bench_header $f $corner $net $::octim_special_fets
    puts $f ".option noinit"
    foreach p $ins { puts $f "V$p $p 0 PWL(0 0 1n 0)" }
    foreach o $outs { puts $f "Cl$o $o 0 1f" }
    puts $f "X1 $ports $cell\n.end"
    close $f
}

# ---- the functional model ---------------------------------------------------------------------------
# the model's view of a cell spec (spec keys: seq ff|latch|icg, clock, edge, data, reset; see
# cells/octim_sc18__dffr_1/spec.tcl): type; clock; ff: edge (active) and clear (if any); latch:
# level (the gate level that makes it transparent; the spec's edge closes it); data
proc seq_of {spec} {
    set s [dict create type [dict get $spec seq] clock [dict get $spec clock] data [dict get $spec data] edge [dict get $spec edge]]
    if {[dict get $spec reset] ne "none"} { dict set s clear [dict get $spec reset] }
    dict set s level [expr {[dict get $spec edge] eq "rise" ? 0 : 1}]
    return $s
}
# State: dict of input values, q (output: 0, 1 or x) and l (icg latch).
proc seq_step {seq st pin v} {
    set old [dict get $st $pin]
    dict set st $pin $v
    set c [dict get $seq clock]; set d [dict get $seq data]
    switch [dict get $seq type] {
        ff {
            set act [expr {[dict get $seq edge] eq "rise"}]
            if {$pin eq $c && $old != $v && $v == $act} { dict set st q [dict get $st $d] }
            if {[dict exists $seq clear] && [dict get $st [dict get $seq clear]] == 0} { dict set st q 0 }
        }
        latch {
            if {[dict get $st $c] == [dict get $seq level]} { dict set st q [dict get $st $d] }
        }
        icg {
            if {[dict get $st $c] == 0} { dict set st l [dict get $st $d] }
            set l [dict get $st l]
            dict set st q [expr {$l eq "x" ? ([dict get $st $c] ? "x" : 0) : ([dict get $st $c] & $l)}]
        }
    }
    return $st
}
# the start state: every input 0, output unknown (the model settles it where it can)
proc seq_start {seq ins} {
    set st [dict create q x l x]
    foreach p $ins { dict set st $p 0 }
    return [seq_step $seq $st [lindex $ins 0] 0]
}
# the visible key of a state (inputs in order, then the output)
proc seq_key {ins st} { return [concat [lmap p $ins {dict get $st $p}] [dict get $st q]] }
# every state reachable from st by single input changes: dict key -> shortest path (list of {pin v})
proc seq_reach {seq ins st} {
    set full [list [concat [seq_key $ins $st] [dict get $st l]] $st {}]
    set seen [dict create [lindex $full 0] 1]
    set queue [list [lrange $full 1 2]]
    set out {}
    while {[llength $queue]} {
        set queue [lassign $queue cur]
        lassign $cur s path
        if {[dict get $s q] ne "x" && ![dict exists $out [seq_key $ins $s]]} { dict set out [seq_key $ins $s] $path }
        foreach p $ins {
            set n [seq_step $seq $s $p [expr {1 - [dict get $s $p]}]]
            set k [concat [seq_key $ins $n] [dict get $n l]]
            if {[dict exists $seen $k]} continue
            dict set seen $k 1
            lappend queue [list $n [concat $path [list [list $p [dict get $n $p]]]]]
        }
    }
    return $out
}
# a tour: starting from st, visit every reachable known state (nearest first); returns a list of
# {path key} (path: input changes from the previous state)
proc seq_tour {seq ins st} {
    set todo [dict keys [seq_reach $seq $ins $st]]
    set tour {}
    while {[llength $todo]} {
        set r [seq_reach $seq $ins $st]
        set best ""
        foreach k $todo { if {$best eq "" || [llength [dict get $r $k]] < [llength [dict get $r $best]]} { set best $k } }
        set path [dict get $r $best]
        foreach e $path { set st [seq_step $seq $st {*}$e] }
        lappend tour [list $path $best]
        set todo [lsearch -all -inline -not -exact $todo $best]
    }
    return $tour
}
# state after a path
proc seq_walk {seq st path} {
    foreach e $path { set st [seq_step $seq $st {*}$e] }
    return $st
}
