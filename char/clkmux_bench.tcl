# Benches of a glitch-free clock mux (spec kind clkmux) on an R+C netlist.
# The running bench (clkmux_run), one ngspice run: RESET_B low with both clocks low (leakage), then
# released; CLK0 (period p0) and CLK1 (period p1) run; SEL low selects CLK0 until tsw, then high.
# Measured: CLK0->CLK and CLK1->CLK delays and CLK transitions (steady, after the switch has
# settled), VPWR energy per output period, the charge each input takes on its rising edge (pin
# capacitance). Used by char/kit_gf.tcl (the same function from kit cells, reports/clkmux_gf.md);
# it made the scalar Liberty arcs before the tables (below).
# The table bench (cmt_*, below): char/clkmux.tcl's NLDM tables; its running-clocks transient
# (cmt_clocks): char/verify_clkmux.tcl.
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] libread.tcl]

# run the bench: cell, corner, out dir, dict {p0 p1 slew load_ff ?src? ?nmax?} (nmax: the longest
# window in periods, 12; 6 where no energy is read); returns a dict of measurements
# (seconds, joules, farads, watts)
proc clkmux_run {cell corner dir prm} {
    set c [dict get $::octim_corners $corner]
    set vdd [dict get $c vdd]
    set root [file dirname $::octim_bench_dir]
    # prm src: another netlist holding subckt `cell` (the same function from kit cells, char/kit_gf.tcl)
    set src [expr {[dict exists $prm src] ? [dict get $prm src] : [sim_netlist $root $cell]}]
    lassign [bench_netlist $src $dir $cell] net ports
    set p0 [dict get $prm p0]; set p1 [dict get $prm p1]; set sl [dict get $prm slew]
    # edges: ramps of `slew` 0-100 % (so 20-80 % is 0.6 slew); clocks start at 6 ns, reset ends at 4 ns.
    # The CLK0 side opens at CLK0's first fall (its first output pulse at its second rise; the kit
    # cells' version, both stages on the rising edge, at its third): CLK0 figures from its first rise
    # after w0 = t0 + 2.5 slower periods, over n0 CLK0 periods; SEL rises 0.3 CLK0 periods after
    # the last of them (no race with the sampling edge); the CLK1 side has opened by w1 (below):
    # CLK1 figures over n1 periods from there.
    # n (6..12) makes the window a whole number of the other clock's periods as nearly as it can
    # (10 / 7.3 ns: 8 x 10 = 80 ns ~ 11 x 7.3 and 11 x 7.3 = 80.3 ns ~ 8 x 10): the unselected
    # clock's own energy (it still clocks its side's stages) then counts once per its period
    set pm [expr {max($p0, $p1)}]
    set t0 6e-9; set ph1 [expr {$t0 + 0.37 * $p1}]
    foreach {k p po} [list 0 $p0 $p1 1 $p1 $p0] {
        set best 1e9
        for {set n 6} {$n <= ([dict exists $prm nmax] ? [dict get $prm nmax] : 12)} {incr n} {
            set x [expr {$n * $p / $po}]
            set err [expr {abs($x - round($x)) * $po}]
            if {$err < $best - 1e-12} { set best $err; set nw($k) $n }
        }
    }
    set w0 [expr {$t0 + 2.5 * $pm}]
    set tc0 [expr {$t0 + ceil(($w0 - $t0) / $p0) * $p0}]
    set tsw [expr {$tc0 + $nw(0) * $p0 + 0.3 * $p0}]
    # the CLK1 side open: 40 ns, or the switch's latency bound in CLK1 periods when longer (the
    # re-simulation's 8.1 / 11.3 ns clocks: 4 x 11.3 ns)
    set lat [expr {ceil((1.5 * $p0 + 0.5e-9) / $p1) + 2}]
    set w1 [expr {$tsw + max(40e-9, $lat * $p1)}]
    set tc1 [expr {$ph1 + ceil(($w1 - $ph1) / $p1) * $p1}]
    set tend [expr {$tc1 + $nw(1) * $p1 + 1e-9}]
    set deck [file join $dir $cell.$corner.[pid].clkmux.spice]
    set f [open $deck w]
    puts $f "* clkmux bench $cell $corner"
    bench_header $f $corner $net
    puts $f "X1 [lmap p $ports {expr {$p in {VPWR VGND} ? $p : [string tolower $p]}}] $cell"
    puts $f "Vc0 clk0 0 pulse(0 $vdd $t0 $sl $sl [expr {$p0 / 2 - $sl}] $p0)"
    puts $f "Vc1 clk1 0 pulse(0 $vdd [expr {$t0 + 0.37 * $p1}] $sl $sl [expr {$p1 / 2 - $sl}] $p1)"
    puts $f "Vrb reset_b 0 pwl(0 0 4e-9 0 [expr {4e-9 + $sl}] $vdd)"
    # SEL: a pulse 0.5-1.2 ns while RESET_B holds every stage (its pin capacitance without internal
    # switching), then low until tsw
    puts $f "Vsel sel 0 pwl(0 0 0.5e-9 0 [expr {0.5e-9 + $sl}] $vdd 1.2e-9 $vdd [expr {1.2e-9 + $sl}] 0 $tsw 0 [expr {$tsw + $sl}] $vdd)"
    puts $f "Cl clk 0 [dict get $prm load_ff]f"
    # reltol as the characteriser's; one thread (CPU time, not wall time, is the budget). Three
    # analyses: the operating point in reset (leakage: RESET_B, clocks and SEL low), 6 ns at a 20 ps
    # step bound (the pin charges of SEL and RESET_B), then the running clocks with the step bounded
    # by 20 ps (the sources' breakpoints and the truncation error set it at the
    # edges; a quiet-window average or charge at that bound is off by trapezoidal ringing, so none is
    # taken from this run but the clock figures)
    puts $f ".option reltol=1e-4\n.control\nset num_threads=1\nop\nlet ileak = i(Vpwr)\nprint ileak"
    puts $f "tran 10p 6n 0 20p"
    puts $f "meas tran qsel integ i(Vsel) from=0.4e-9 to=1.15e-9"
    puts $f "meas tran qrb integ i(Vrb) from=3.9e-9 to=5e-9"
    # (largest step 20 ps: at the 0.5 ns bound first used, two extractions of clkmux2gf_1 that
    # differ in the 6th digit gave clock transitions 2 % apart and the internal power was 15 % off
    # the 20 ps result; at 20 ps the two agree to every printed digit, at 2.9 x the CPU)
    puts $f "tran [expr {$sl / 2}] $tend 0 20p"
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    foreach {k ck p tc} [list 0 clk0 $p0 $tc0 1 clk1 $p1 $tc1] {
        # edges counted from a quarter period before the clock's first rise after w0 / w1: the middle
        # of its low phase, no clock or output edge near (counting from w itself paired a clock edge
        # just before w with the next one: -11 ns at 8.1/11.3)
        set w [expr {$tc - $p / 4}]
        # six successive edges: the other clock's level at the edge changes the delay (the AOI's
        # pfet stack), so each figure is the worst (largest) of the six, the least kept as *_min
        for {set i 1} {$i <= 6} {incr i} {
            puts $f "meas tran dr${k}_$i trig v($ck) val=$h td=$w rise=$i targ v(clk) val=$h td=$w rise=$i"
            puts $f "meas tran df${k}_$i trig v($ck) val=$h td=$w fall=$i targ v(clk) val=$h td=$w fall=$i"
            puts $f "meas tran tr${k}_$i trig v(clk) val=$lo td=$w rise=$i targ v(clk) val=$hi td=$w rise=$i"
            puts $f "meas tran tf${k}_$i trig v(clk) val=$hi td=$w fall=$i targ v(clk) val=$lo td=$w fall=$i"
        }
        # energy over n output periods from a clock rising edge (VPWR source current)
        puts $f "meas tran q$k integ i(Vpwr) from=[expr {$tc - 0.1e-9}] to=[expr {$tc - 0.1e-9 + $nw($k) * $p}]"
        # the clock pin's charge on its rising edge
        puts $f "meas tran qc$k integ i(Vc$k) from=[expr {$tc - 0.05e-9}] to=[expr {$tc + $p / 4}]"
    }
    puts $f ".endc\n.end"
    close $f
    set t [clock milliseconds]
    catch {exec ngspice -b $deck 2>@1} log
    set fl [open $deck.log w]; puts $fl $log; close $fl
    set res [dict create cpu_s [expr {([clock milliseconds] - $t) / 1000.0}] vdd $vdd]
    foreach k {dr0 df0 tr0 tf0 dr1 df1 tr1 tf1} {
        set vs {}
        for {set i 1} {$i <= 6} {incr i} {
            if {![regexp -line "^${k}_$i\\s+=\\s+(\\S+)" $log -> v]} { error "clkmux_bench: no ${k}_$i in ngspice output of $deck" }
            lappend vs $v
        }
        dict set res $k [tcl::mathfunc::max {*}$vs]
        dict set res ${k}_min [tcl::mathfunc::min {*}$vs]
    }
    foreach k {q0 qc0 q1 qc1 qsel qrb ileak} {
        if {![regexp -line "^$k\\s+=\\s+(\\S+)" $log -> v]} { error "clkmux_bench: no $k in ngspice output of $deck: [string range [lsearch -inline -regexp [split $log \n] {(?i)error|fail}] 0 200]" }
        dict set res $k $v
    }
    # per output period (n periods), pin capacitance = charge / vdd (the source delivers -i)
    foreach k {0 1} p [list $p0 $p1] {
        dict set res e_period$k [expr {-[dict get $res q$k] * $vdd / double($nw($k))}]
        dict set res cin_clk$k [expr {abs([dict get $res qc$k]) / $vdd}]
    }
    dict set res cin_sel [expr {abs([dict get $res qsel]) / $vdd}]
    dict set res cin_reset_b [expr {abs([dict get $res qrb]) / $vdd}]
    dict set res leak_w [expr {-[dict get $res ileak] * $vdd}]
    if {![info exists ::env(OCTIM_KEEP)]} { catch {file delete $net} }
    return $res
}

# ---- the table bench (char/clkmux.tcl's NLDM tables) ------------------------------------------
# After a switch has completed, the selected clock reaches CLK through the AOI22 and the output
# stage: a combinational path whose delay and transition depend on the input ramp and the load
# like any other cell's. The table bench measures it cheaply: one ngspice process in pipe mode
# (the models load once) and one transient per arc holding many points: RESET_B low at the
# operating point (every stage cleared, CLK low), the side's select level on SEL, RESET_B
# released, one preamble pulse of the selected clock (its rising edge sets the side's stage 1, its
# falling edge stage 2: the side is open; the other side's stages stay clear, its clock without
# edges), then one pulse of the selected clock per point (rise, then fall, each half long enough
# for CLK to settle at its rail). The load of each pulse is one of eight capacitors on CLK, each
# behind a switch (1 ohm on, 1e12 off) that changes only between pulses, while CLK and every
# capacitor sit at 0 V (no charge moves). The unselected clock holds a level during each half
# (its level moves the AOI's pull-up stack: the probe measures both and the tables take the
# slower); where it changes it does so in a gap before the next input edge, its edge's VPWR
# energy measured over the gap.
# Timeline (s): SEL's pulse while RESET_B holds every stage (its pin charge; in the probe's
# transients only), RESET_B's release, the preamble (the side needs ~0.9 ns after the release and a ~1.2 ns
# high phase at ss, seen on clkmux2gf_1/_16: about twice that here), the first point. rr: the fast
# ramps of these edges.
set cmt_timeline {rr 50e-12 sel_a 0.2e-9 sel_b 0.6e-9 rb 1.0e-9 pre_rise 2.0e-9 pre_fall 4.5e-9 first 6.0e-9 lgap 0.1e-9}
# ngspice settings of the table bench (char/README.md "Glitch-free muxes": chosen against a 2 ps
# step bound): reltol as the characteriser's; trtol 2 (the truncation-error overestimate, default
# 7): the step follows the edges of every node, no step bound or breakpoint at the output edge;
# tmax the largest step between edges. chgtol (the charge below which truncation error is not
# weighed, default 1e-14 C) is above the charge of CLK at a small load: there its edge got too few
# steps (transitions up to 27 % off at 0.5 fF); cmt_tight, for loads below tight_below (F), weighs
# it (within 3 % there, at ~1.5 x the iterations, so only where needed)
set cmt_options {reltol 1e-4 trtol 2 chgtol 1e-14 tmax 0.5e-9}
set cmt_tight {trtol 3 chgtol 1e-15 tight_below 20e-15}
# the switched load capacitors
set cmt_nload 8

namespace eval cmt {
    variable ng ""; variable nglog ""; variable vdd 0; variable deck ""; variable ntran 0; variable net ""
}

# start the table bench of a cell at a corner on netlist src (its copy and the deck in dir)
proc cmt_start {cell corner dir src} {
    set c [dict get $::octim_corners $corner]
    set ::cmt::vdd [dict get $c vdd]
    if {![file exists $src]} { error "clkmux_bench: no netlist $src" }
    file mkdir $dir
    lassign [bench_netlist $src $dir $cell] net ports
    set ::cmt::net $net
    set ::cmt::deck [file join $dir $cell.$corner.[pid].tables.spice]
    set f [open $::cmt::deck w]
    puts $f "* clkmux table bench $cell $corner (char/clkmux_bench.tcl)"
    bench_header $f $corner $net
    puts $f ".option noinit reltol=[dict get $::cmt_options reltol] trtol=[dict get $::cmt_options trtol] chgtol=[dict get $::cmt_options chgtol]"
    puts $f "X1 [lmap p $ports {expr {$p in {VPWR VGND} ? $p : [string tolower $p]}}] $cell"
    foreach p {clk0 clk1 sel reset_b} { puts $f "V$p $p 0 PWL(0 0 1 0)" }
    # only what the measurements read is kept (all node voltages of a long transient: ~400 MB)
    puts $f ".save v(clk) v(clk0) v(clk1) i(Vpwr) i(Vclk0) i(Vclk1) i(Vsel) i(Vreset_b)"
    puts $f ".model octim_sw sw vt=0.5 vh=0.1 ron=1 roff=1e12"
    for {set i 0} {$i < $::cmt_nload} {incr i} {
        puts $f "S$i clk octim_l$i octim_s$i 0 octim_sw\nCl$i octim_l$i 0 1f\nVs$i octim_s$i 0 PWL(0 0 1 0)"
    }
    puts $f ".end"
    close $f
    set ::cmt::ng [open [list | stdbuf -oL ngspice -p $::cmt::deck 2>@1] r+]
    fconfigure $::cmt::ng -buffering line
    set ::cmt::nglog [open [file rootname $::cmt::deck].nglog w]
    cmt_send "set num_threads=1"
}
# send commands to the table bench's ngspice, return its output lines: in chunks of 40 lines, each
# read back up to a marker echoed after it (a long command list written at once fills the pipe
# while ngspice waits for its own output to be read)
proc cmt_send {cmds} {
    set lines {}
    set all [split $cmds \n]
    for {set i 0} {$i < [llength $all]} {incr i 40} {
        puts $::cmt::ng [join [lrange $all $i [expr {$i + 39}]] \n]; puts $::cmt::ng "echo @@octim_done"
        while {1} {
            if {[gets $::cmt::ng l] < 0} { error "clkmux_bench: ngspice ended (see $::cmt::deck, [file rootname $::cmt::deck].nglog)" }
            if {[string match *@@octim_done $l] && ![string match *echo* $l]} break
            puts $::cmt::nglog $l
            lappend lines $l
        }
    }
    return $lines
}
# the "name = value" results in ngspice output lines, as a dict
proc cmt_results {lines} {
    set r {}
    foreach l $lines { if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set r [string tolower $k] $v } }
    return $r
}
# stop the table bench (its netlist copy deleted unless OCTIM_KEEP)
proc cmt_stop {} {
    catch {puts $::cmt::ng quit; flush $::cmt::ng}
    catch {close $::cmt::ng}
    close $::cmt::nglog
    if {![info exists ::env(OCTIM_KEEP)]} { catch {file delete $::cmt::net} }
}
# leakage (W) in reset with both clocks and SEL low (the state the running bench measured)
proc cmt_leak {} {
    set cmd ""
    foreach p {clk0 clk1 sel reset_b} { append cmd "alter @V$p\[pwl\] = \[ 0 0 1 0 \]\n" }
    set r [cmt_results [cmt_send "${cmd}op\nlet lk = -i(Vpwr)\nprint lk\ndestroy all"]]
    if {![dict exists $r lk]} { error "clkmux_bench: no leakage (see $::cmt::deck)" }
    return [expr {[dict get $r lk] * $::cmt::vdd}]
}
# one transient of arc k (0: CLK0 selected, SEL low; 1: CLK1, SEL high). pulses: a list of dicts
# {ramp R load L ur U uf U wr W wf W}: ramp 0-100 % of both input edges (s), load (F, at most
# cmt_nload different ones), ur/uf the unselected clock's level (0/1) during the rising / falling
# half, wr/wf the halves' lengths (s). gap: the wait after an edge of the unselected clock; sel: 1
# to measure SEL's and RESET_B's pin charges; opts: cmt_options changed for this transient; uend:
# the unselected clock's level after the last pulse (an edge there when it differs).
# Returns a dict: pulses -> one dict per pulse {dr df tr tf er ef cr cf ok} (delays and transitions
# s; VPWR energy J and input charge C of each half; ok 0 when CLK was not within tol x vdd of its
# rail at the end of a half or an edge is missing), uedges -> {rise|fall energy-J ...} of the
# unselected clock's edges, qsel (C: the mean magnitude of SEL's two edges) and qrb (RESET_B's
# release), tpts (time points; ngspice's iteration count and CPU time go to the .nglog).
proc cmt_tran {k pulses {gap 0.5e-9} {sel 0} {tol 0.002} {opts {}} {uend ""}} {
    set v $::cmt::vdd
    set opts [dict merge $::cmt_options $opts]
    set tl $::cmt_timeline
    dict with tl {}
    set ck clk$k; set co clk[expr {1 - $k}]
    set mid [expr {0.5 * $v}]; set lo [expr {0.2 * $v}]; set hi [expr {0.8 * $v}]
    # SEL: the side's level (with a pulse to the other level while RESET_B holds every stage)
    set s0 [expr {$k * $v}]; set s1 [expr {(1 - $k) * $v}]
    set psel [expr {$sel ? [list 0 $s0 $sel_a $s0 [expr {$sel_a + $rr}] $s1 $sel_b $s1 [expr {$sel_b + $rr}] $s0] : [list 0 $s0 1 $s0]}]
    set prb [list 0 0 $rb 0 [expr {$rb + $rr}] $v]
    set pck [list 0 0 $pre_rise 0 [expr {$pre_rise + $rr}] $v $pre_fall $v [expr {$pre_fall + $rr}] 0]
    set u [dict get [lindex $pulses 0] ur]
    set pco [list 0 [expr {$u * $v}]]
    # the loads: capacitor index per distinct load; switch control points
    set lcap {}
    foreach p $pulses { if {![dict exists $lcap [dict get $p load]]} { dict set lcap [dict get $p load] [dict size $lcap] } }
    if {[dict size $lcap] > $::cmt_nload} { error "clkmux_bench: more than $::cmt_nload loads in one transient" }
    set li [dict get $lcap [dict get [lindex $pulses 0] load]]
    for {set i 0} {$i < $::cmt_nload} {incr i} { set psw($i) [list 0 [expr {$i == $li ? 1 : 0}]] }
    set m ""
    if {$sel} {
        append m "meas tran qsa integ i(Vsel) from=[expr {$sel_a - 0.05e-9}] to=[expr {$sel_b - 0.05e-9}]\n"
        append m "meas tran qsb integ i(Vsel) from=[expr {$sel_b - 0.05e-9}] to=[expr {$rb - 0.05e-9}]\n"
        append m "meas tran qrb integ i(Vreset_b) from=[expr {$rb - 0.05e-9}] to=[expr {$pre_rise - 0.05e-9}]\n"
    }
    set t $first
    set j 0; set ue {}
    # an edge of the unselected clock at t (to level x), its energy over the gap
    set uedge {{x} {
        upvar t t u u pco pco m m ue ue gap gap v v
        if {$x == $u} return
        lappend pco $t [expr {$u * $v}] [expr {$t + 0.05e-9}] [expr {$x * $v}]
        append m "meas tran qu[llength $ue] integ i(Vpwr) from=$t to=[expr {$t + $gap}]\n"
        lappend ue [expr {$x ? "rise" : "fall"}]
        set u $x
        set t [expr {$t + $gap}]
    }}
    foreach p $pulses {
        incr j
        set ramp [dict get $p ramp]
        # another load: switched at t (CLK and every capacitor at 0 V), lgap before the next edge
        set ln [dict get $lcap [dict get $p load]]
        if {$ln != $li} {
            lappend psw($li) $t 1 [expr {$t + 0.01e-9}] 0
            lappend psw($ln) $t 0 [expr {$t + 0.01e-9}] 1
            set li $ln
            set t [expr {$t + $lgap}]
        }
        # rising half [a, a + wr], the unselected clock's edge (if its level changes) in a gap after
        # it, falling half [b, b + wf]
        apply $uedge [dict get $p ur]
        set a $t
        set t [expr {$a + [dict get $p wr]}]
        set ar $t
        apply $uedge [dict get $p uf]
        set b $t
        set c [expr {$b + [dict get $p wf]}]
        foreach {e t1 t2 edge} [list r $a $ar rise f $b $c fall] {
            set y0 [expr {$edge eq "rise" ? $lo : $hi}]; set y1 [expr {$edge eq "rise" ? $hi : $lo}]
            append m "meas tran d$e$j trig v($ck) val=$mid td=$t1 $edge=1 targ v(clk) val=$mid td=$t1 $edge=1\n"
            append m "meas tran t$e$j trig v(clk) val=$y0 td=$t1 $edge=1 targ v(clk) val=$y1 td=$t1 $edge=1\n"
            append m "meas tran q$e$j integ i(Vpwr) from=$t1 to=[expr {$t2 - 1e-12}]\n"
            append m "meas tran c$e$j integ i(V$ck) from=$t1 to=[expr {$t2 - 1e-12}]\n"
            append m "meas tran v$e$j find v(clk) at=[expr {$t2 - 1e-12}]\n"
        }
        lappend pck $a 0 [expr {$a + $ramp}] $v $b $v [expr {$b + $ramp}] 0
        set t $c
    }
    if {$uend ne ""} { apply $uedge $uend }
    set stop $t
    set cmd "alter @Vsel\[pwl\] = \[ $psel \]\nalter @Vreset_b\[pwl\] = \[ $prb \]\n"
    append cmd "alter @V$ck\[pwl\] = \[ $pck \]\nalter @V$co\[pwl\] = \[ $pco [expr {$stop + 1e-9}] [expr {$u * $v}] \]\n"
    for {set i 0} {$i < $::cmt_nload} {incr i} {
        if {[llength $psw($i)] < 4} { lappend psw($i) 1 [lindex $psw($i) end] }
        append cmd "alter @Vs$i\[pwl\] = \[ $psw($i) \]\n"
    }
    dict for {l i} $lcap { append cmd "alter Cl$i = $l\n" }
    append cmd "option trtol=[dict get $opts trtol] chgtol=[dict get $opts chgtol]\n"
    append cmd "tran 10p $stop 0 [dict get $::cmt_options tmax]\n$m"
    append cmd "let octim_tp = length(time)\nprint octim_tp\nrusage traniter trantime\ndestroy all"
    set r [cmt_results [cmt_send $cmd]]
    incr ::cmt::ntran
    set out {}
    for {set i 1} {$i <= $j} {incr i} {
        set d {ok 1}
        foreach e {r f} rail [list $v 0] {
            foreach x {d t q c v} {
                if {![dict exists $r $x$e$i]} { dict set d ok 0; continue }
                dict set d $x$e [dict get $r $x$e$i]
            }
            if {[dict exists $d v$e] && abs([dict get $d v$e] - $rail) > $tol * $v} { dict set d ok 0 }
            # VPWR energy (the source delivers -i), transition magnitude
            if {[dict exists $d q$e]} { dict set d e$e [expr {-[dict get $d q$e] * $v}] }
            if {[dict exists $d t$e]} { dict set d t$e [expr {abs([dict get $d t$e])}] }
        }
        lappend out $d
    }
    set ues {}
    set n 0
    foreach e $ue {
        if {[dict exists $r qu$n]} { lappend ues $e [expr {-[dict get $r qu$n] * $v}] }
        incr n
    }
    set res [dict create pulses $out uedges $ues tpts [expr {[dict exists $r octim_tp] ? int([dict get $r octim_tp]) : 0}]]
    if {$sel} {
        foreach x {qsa qsb qrb} { if {![dict exists $r $x]} { error "clkmux_bench: no $x (see $::cmt::deck)" } }
        dict set res qsel [expr {(abs([dict get $r qsa]) + abs([dict get $r qsb])) / 2.0}]
        dict set res qrb [expr {abs([dict get $r qrb])}]
    }
    return $res
}

# a transient with both clocks running (the re-simulation check, char/verify_clkmux.tcl): SEL at
# arc k's level from the start, RESET_B released at 0.5 ns, clock k of period p and the other clock
# of period po (first rise 0.37 po later), both with ramp r, load l; the output edges of clock k's
# rises n0+1 .. n0+n (its side opens at its first fall after the release: its first output pulse
# comes at its second rise) measured. Returns {dr {..} df {..} tr {..} tf {..}} (s, one per edge)
# and the points' CLK settled flag ok (CLK at its rail before each measured input edge).
proc cmt_clocks {k r l p po n0 n {tol 0.002}} {
    set v $::cmt::vdd
    set ck clk$k; set co clk[expr {1 - $k}]
    set mid [expr {0.5 * $v}]; set lo [expr {0.2 * $v}]; set hi [expr {0.8 * $v}]
    set t0 2e-9
    set stop [expr {$t0 + ($n0 + $n + 0.9) * $p}]
    set pwl {{t0 p} {
        upvar r r v v stop stop
        set pts {0 0}
        for {set t $t0} {$t < $stop} {set t [expr {$t + $p}]} {
            lappend pts $t 0 [expr {$t + $r}] $v [expr {$t + $p / 2}] $v [expr {$t + $p / 2 + $r}] 0
        }
        return $pts
    }}
    set cmd "alter @Vsel\[pwl\] = \[ 0 [expr {$k * $v}] 1 [expr {$k * $v}] \]\nalter @Vreset_b\[pwl\] = \[ 0 0 0.5e-9 0 0.55e-9 $v \]\n"
    append cmd "alter @V$ck\[pwl\] = \[ [apply $pwl $t0 $p] \]\nalter @V$co\[pwl\] = \[ [apply $pwl [expr {$t0 + 0.37 * $po}] $po] \]\n"
    for {set i 0} {$i < $::cmt_nload} {incr i} { append cmd "alter @Vs$i\[pwl\] = \[ 0 [expr {$i == 0}] 1 [expr {$i == 0}] \]\n" }
    set opts $::cmt_options
    if {$l < [dict get $::cmt_tight tight_below]} { set opts [dict merge $opts $::cmt_tight] }
    append cmd "alter Cl0 = $l\noption trtol=[dict get $opts trtol] chgtol=[dict get $opts chgtol]\ntran 10p $stop 0 [dict get $opts tmax]\n"
    for {set i 1} {$i <= $n} {incr i} {
        # the input edges of the i-th measured pulse: rise at a, fall at b
        set a [expr {$t0 + ($n0 + $i - 1) * $p}]; set b [expr {$a + $p / 2}]
        foreach {e t1 edge} [list r $a rise f $b fall] {
            set y0 [expr {$edge eq "rise" ? $lo : $hi}]; set y1 [expr {$edge eq "rise" ? $hi : $lo}]
            append cmd "meas tran d$e$i trig v($ck) val=$mid td=$t1 $edge=1 targ v(clk) val=$mid td=$t1 $edge=1\n"
            append cmd "meas tran t$e$i trig v(clk) val=$y0 td=$t1 $edge=1 targ v(clk) val=$y1 td=$t1 $edge=1\n"
            append cmd "meas tran v$e$i find v(clk) at=[expr {$t1 - 1e-12}]\n"
        }
    }
    append cmd "destroy all"
    set res [cmt_results [cmt_send $cmd]]
    incr ::cmt::ntran
    set out [dict create ok 1]
    for {set i 1} {$i <= $n} {incr i} {
        foreach e {r f} rail [list 0 $v] {
            foreach x {d t v} { if {![dict exists $res $x$e$i]} { error "clkmux_bench: no $x$e$i in the running-clocks transient (see $::cmt::deck)" } }
            dict lappend out d$e [dict get $res d$e$i]
            dict lappend out t$e [expr {abs([dict get $res t$e$i])}]
            if {abs([dict get $res v$e$i] - $rail) > $tol * $v} { dict set out ok 0 }
        }
    }
    return $out
}
# bilinear interpolation of a table {index_1 index_2 rows} at (s, l), as OpenSTA does
# (char/libread.tcl's libr_interp)
proc cm_interp {tab s l} { lassign $tab i1 i2 rows; return [libr_interp [dict create i1 $i1 i2 $i2 rows $rows] $s $l] }
