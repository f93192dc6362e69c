# Glitch-free clock muxes (spec kind clkmux), sourced by char/char.tcl with cell, corner, out, here,
# root, opt, spec set: NLDM tables from the table bench of char/clkmux_bench.tcl and the Liberty
# group. Modelled as: CLK0->CLK and CLK1->CLK combinational positive_unate arcs, `when` !SEL / SEL
# (the arc of the selected clock once the switch has completed: the clock then reaches CLK through
# the AOI22 and the output stage, a combinational path), cell_rise / cell_fall / rise_transition /
# fall_transition and rise_power / fall_power tables over the library's input slews and loads
# (char/tables.tcl: 7 x 7, loads up to max_capacitance, found as for every cell: where the slower
# output edge reaches char_maxtran at the middle slew), max_capacitance on CLK and max_transition
# on every input. The unselected clock's level moves the delay (the AOI's pull-up stack: clkmux2gf_1
# tt, CLK0->CLK rise 6 % slower with CLK1 low, fall 10 % slower with CLK1 high): each table holds
# the slower level, chosen per arc and output edge by the probe. SEL and RESET_B are inputs without
# timing arcs or checks: SEL is synchronised inside (two stages per clock domain, any phase allowed:
# proved in checks/formal/), RESET_B is asynchronous (clears the synchronisers, CLK low). Internal
# power: per output edge, the VPWR energy of the half after the input edge less the load's
# 1/2 C V^2 (as char.tcl); the unselected clock's own edges (its side's stages still clock) as that
# clock pin's internal power `when` the other side is selected. Leakage in reset, clocks low.
# Writes OUT (the group), OUT.idx and OUT.clkmux (the figures of reports/clkmux_gf.md at the running
# bench's point: 100 ps ramps, the spec's load, 10 / 7.3 ns clocks; from the tables).
source [file join $here clkmux_bench.tcl]
file mkdir [file dirname $out]
set t_start [clock milliseconds]
set vdd [dict get $::octim_corners $corner vdd]
# fast settings, as char.tcl's: half window = ramp + delay + settle x transition + margin (estimated
# from the probe); a transient whose CLK is not within tol x vdd of its rail at the end of every
# half is run again with every half 1.5 x longer. gap: the wait after an edge of the unselected
# clock in the tables; pgap: in the probe, where that edge's energy is read; old_ramp: the running
# bench's ramp (0-100 %); c3: the probe's largest load in units of the spec's load
set cm {settle 4.0 margin 30e-12 tol 0.002 gap 0.5e-9 pgap 1.5e-9 old_ramp 0.1e-9 c3 20}
set maxtran [expr {[char_maxtran] * 1e-9}]
set slews [char_slews]
set idx {}
if {[dict get $opt -index] ne ""} {
    set h [open [dict get $opt -index]]; set idx [read $h]; close $h
    foreach k {slews loads} { if {![dict exists $idx $k]} { error "clkmux.tcl: index file [dict get $opt -index] has no '$k'" } }
    set slews [dict get $idx slews]
}
# -fast {key value ...}: other settings of the table bench (cmt_options and cmt_tight keys of
# char/clkmux_bench.tcl), for the measurements that chose them
foreach {k v} [dict get $opt -fast] {
    if {[string match tight_* $k]} { dict set cmt_tight [string range $k 6 end] $v } else { dict set cmt_options $k $v }
}
set pex [file join [dict get $opt -dir] ${cell}_pex.spice]
cmt_start $cell $corner [file dirname $out] $pex
set leak [cmt_leak]

# the half window at ramp r and load l from an arc's probe points (pd: dr df tr tf -> {c v ...})
proc cm_half {pd r l} {
    global cm
    set w 0
    foreach e {r f} {
        set w [expr {max($w, [char_est [dict get $pd d$e] $l] + [dict get $cm settle] * [char_est [dict get $pd t$e] $l])}]
    }
    return [expr {$r + $w + [dict get $cm margin]}]
}
# run a transient until every pulse settled, lengthening every half 1.5 x (at most 5 times)
proc cm_run {k pulses gap {sel 0} {opts {}} {uend ""}} {
    global cm
    for {set try 0} {$try < 6} {incr try} {
        set r [cmt_tran $k $pulses $gap $sel [dict get $cm tol] $opts $uend]
        if {[lsearch -exact [lmap p [dict get $r pulses] {dict get $p ok}] 0] < 0} { return $r }
        incr ::nretry
        set pulses [lmap p $pulses {dict merge $p [dict create wr [expr {1.5 * [dict get $p wr]}] wf [expr {1.5 * [dict get $p wf]}]]}]
    }
    error "clkmux.tcl: $::cell arc $k: CLK did not settle or an edge is missing (see $::cmt::deck)"
}
set nretry 0
set npts 0

# ---- probe: each arc at the middle slew, both levels of the unselected clock --------------------
# One transient per arc at three loads: c1 the spec's, c2 4 x c1, c3 20 x c1 (near max_capacitance:
# clkmux2gf_1 tt 37 x, clkmux2gf_16 ss 17 x), first with the unselected clock low, then (its rising
# edge) high, then low again after the last pulse (its falling edge; both edges' energies).
# max_capacitance by the secant c2-c3 to char_maxtran on the slower edge's transition (char.tcl's
# last step), the smaller of the two arcs'.
# The probe's windows are generous (quiet time is cheap): 1.5 ns + 0.4 ns per c1 of load.
set rmid [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9 / 0.6}]
set c1 [expr {[dict get $spec load_ff] * 1e-15}]
set cl [list $c1 [expr {4 * $c1}] [expr {[dict exists $idx loads] ? [lindex [dict get $idx loads] end] * 1e-12 : [dict get $cm c3] * $c1}]]
set cmax 1e9
set probe {}; set worse {}; set uedge {}; set qsel {}; set qrb {}; set lvlog {}
foreach k {0 1} {
    set pulses {}
    foreach u {0 1} {
        foreach l [expr {$u ? [lreverse $cl] : $cl}] {
            set w [expr {$rmid + 1.5e-9 + 0.4e-9 * $l / $c1}]
            lappend pulses [dict create ramp $rmid load $l ur $u uf $u wr $w wf $w]
        }
    }
    set r [cm_run $k $pulses [dict get $cm pgap] 1 {} 0]
    lappend qsel [dict get $r qsel]; lappend qrb [dict get $r qrb]
    dict set uedge $k [dict get $r uedges]
    set rs [dict get $r pulses]
    # per load the low pulse (i) and the high one (5 - i): pd the slower level's figures, lv the high
    # level's delay against the low's
    set pd {dr {} df {} tr {} tf {}}; set lv {}
    foreach l $cl i {0 1 2} {
        set p0 [lindex $rs $i]; set p1 [lindex $rs [expr {5 - $i}]]
        foreach x {dr df tr tf} { dict lappend pd $x $l [expr {max([dict get $p0 $x], [dict get $p1 $x])}] }
        foreach x {dr df} { dict lappend lv $x [expr {([dict get $p1 $x] - [dict get $p0 $x]) / max([dict get $p1 $x], [dict get $p0 $x])}] }
    }
    if {![dict exists $idx loads]} {
        lassign [lrange $cl 1 2] c2 c3
        set tr2 [expr {max([lindex [dict get $pd tr] 3], [lindex [dict get $pd tf] 3])}]
        set tr3 [expr {max([lindex [dict get $pd tr] 5], [lindex [dict get $pd tf] 5])}]
        set cmax [expr {min($cmax, $c3 + ($maxtran - $tr3) * ($c3 - $c2) / ($tr3 - $tr2))}]
    }
    dict set probe $k $pd
    # the slower level per output edge: high where high is slower or within 1 % at every probe
    # load, low where low is, both levels where the loads disagree
    foreach x {dr df} {
        set v [dict get $lv $x]
        dict set worse $k $x [expr {[tcl::mathfunc::min {*}$v] >= -0.01 ? {1} : ([tcl::mathfunc::max {*}$v] <= 0.01 ? {0} : {0 1})}]
        lappend lvlog "CLK$k [expr {$x eq "dr" ? "rise" : "fall"}] [string map {"0 1" both 0 low 1 high} [dict get $worse $k $x]] ([join [lmap y $v {format %+.1f%% [expr {100 * $y}]}] { }])"
    }
}
set loads [expr {[dict exists $idx loads] ? [dict get $idx loads] : [char_loads [format %.4g [expr {$cmax * 1e12}]]]}]
set h [open [file rootname $out].idx w]; puts $h [list slews $slews loads $loads]; close $h
set t_probe [clock milliseconds]

# ---- the tables: per arc two transients (loads below tight_below with cmt_tight, the others with
# cmt_options), one pulse per slew and load (two where both levels) -------------------------------
# res: k -> rise|fall -> {slew load} -> {delay transition energy} (ns, ns, pJ); caps: k r|f -> charges
set res {}; set caps {}
foreach k {0 1} {
    set pd [dict get $probe $k]
    set wr [dict get $worse $k dr]; set wf [dict get $worse $k df]
    # the levels {ur uf} of the pulses of one point
    if {[llength $wr] == 1 && [llength $wf] == 1} { set levels [list [list $wr $wf]] } else { set levels {{0 0} {1 1}} }
    set small [lmap l $loads {expr {$l * 1e-12 < [dict get $cmt_tight tight_below] ? $l : [continue]}}]
    foreach group [list $small [lrange $loads [llength $small] end]] opts [list $cmt_tight {}] {
        if {![llength $group]} continue
        set pulses {}
        foreach l $group {
            set lf [expr {$l * 1e-12}]
            foreach s $slews {
                set r [expr {$s * 1e-9 / 0.6}]
                set w [cm_half $pd $r $lf]
                foreach lvp $levels { lappend pulses [dict create ramp $r load $lf ur [lindex $lvp 0] uf [lindex $lvp 1] wr $w wf $w] }
            }
        }
        set rr [dict get [cm_run $k $pulses [dict get $cm gap] 0 $opts] pulses]
        set i 0
        foreach l $group {
            set lf [expr {$l * 1e-12}]
            foreach s $slews {
                set fig {}
                foreach lvp $levels {
                    set p [lindex $rr $i]; incr i
                    foreach e {r f} edge {rise fall} {
                        set d [expr {[dict get $p d$e] * 1e9}]
                        set t [expr {[dict get $p t$e] * 1e9}]
                        set en [expr {([dict get $p e$e] - 0.5 * $lf * $vdd * $vdd) * 1e12}]
                        # the slower level (per figure, when both levels ran)
                        if {[dict exists $fig $edge]} {
                            lassign [dict get $fig $edge] d0 t0 e0
                            set d [expr {max($d, $d0)}]; set t [expr {max($t, $t0)}]; set en [expr {max($en, $e0)}]
                        }
                        dict set fig $edge [list $d $t $en]
                        dict lappend caps $k$e [expr {abs([dict get $p c$e]) / $vdd}]
                    }
                }
                foreach edge {rise fall} { dict set res $k $edge [list $s $l] [dict get $fig $edge] }
                incr npts
            }
        }
    }
}
set t_tables [clock milliseconds]
cmt_stop

# ---- figures --------------------------------------------------------------------------------
proc cm_mean {l} { return [expr {[::tcl::mathop::+ {*}$l] / double([llength $l])}] }
# a table of arc k: figure idx (0 delay, 1 transition, 2 energy) of an output edge
proc cm_fig {k edge idx s l} { return [lindex [dict get $::res $k $edge [list $s $l]] $idx] }
# the same as {index_1 index_2 rows} (for cm_interp)
proc cm_tab {k edge idx} { return [list $::slews $::loads [lmap s $::slews {lmap l $::loads {cm_fig $k $edge $idx $s $l}}]] }
# pin capacitances (F): the clocks from their table points (rise, fall charge), SEL on its two edges
# and RESET_B on its release, averages over the probe's transients
set fig [dict create cpu_s 0 vdd $vdd leak_w $leak cin_sel [expr {[cm_mean $qsel] / $vdd}] cin_reset_b [expr {[cm_mean $qrb] / $vdd}]]
foreach k {0 1} {
    foreach e {r f} { dict set fig cin_clk$k.$e [cm_mean [dict get $caps $k$e]] }
    dict set fig cin_clk$k [expr {([dict get $fig cin_clk$k.r] + [dict get $fig cin_clk$k.f]) / 2}]
    # the unselected clock's edges (J): mean rise and fall energy over the probe's gaps
    foreach e {rise fall} {
        set v [lmap {x y} [dict get $uedge $k] {expr {$x eq $e ? $y : [continue]}}]
        if {![llength $v]} { error "clkmux.tcl: no $e edge of the unselected clock in the probe of arc $k" }
        dict set fig eu$k.$e [cm_mean $v]
    }
}
# the running bench's figures at its point (100 ps ramps, the spec's load, 10 / 7.3 ns clocks), read
# off the tables as STA does: delays and transitions; energy per output period with both clocks
# running = the selected clock's two edges (internal energy + the load's 1/2 C V^2 each) + the other
# clock's edges per period of the selected one + leakage over the period
set so [expr {[dict get $cm old_ramp] * 0.6e9}]
set lo [expr {$c1 * 1e12}]
foreach k {0 1} p [list 10e-9 7.3e-9] po [list 7.3e-9 10e-9] {
    foreach {x edge i} {dr rise 0 df fall 0 tr rise 1 tf fall 1} { dict set fig $x$k [expr {[cm_interp [cm_tab $k $edge $i] $so $lo] * 1e-9}] }
    set e 0
    foreach edge {rise fall} { set e [expr {$e + [cm_interp [cm_tab $k $edge 2] $so $lo] * 1e-12 + 0.5 * $c1 * $vdd * $vdd}] }
    dict set fig e_period$k [expr {$e + $p / $po * ([dict get $fig eu$k.rise] + [dict get $fig eu$k.fall]) + $leak * $p}]
}
dict set fig cpu_s [expr {([clock milliseconds] - $t_start) / 1000.0}]

# ---- the Liberty group ----------------------------------------------------------------------
set s "  cell (\"$cell\") {\n    area : [lib_area [file join [dict get $opt -dir] $cell.mag]] ;\n"
append s "    cell_leakage_power : [format %.6f [expr {$leak * 1e9}]] ;\n"
foreach {p t} {VPWR primary_power VGND primary_ground} {
    append s "    pg_pin (\"$p\") {\n      pg_type : $t ;\n      voltage_name : \"$p\" ;\n    }\n"
}
# scalar value group
proc sc {name v} { return "        $name (\"scalar\") {\n          values (\"[format %.5f $v]\") ;\n        }\n" }
foreach p {CLK0 CLK1 SEL RESET_B} {
    switch $p {
        CLK0 - CLK1 { set k [string index $p 3]; set cr [dict get $fig cin_clk$k.r]; set cf [dict get $fig cin_clk$k.f] }
        SEL { set cr [dict get $fig cin_sel]; set cf $cr }
        RESET_B { set cr [dict get $fig cin_reset_b]; set cf $cr }
    }
    append s "    pin (\"$p\") {\n      direction : input ;\n      capacitance : [format %.6f [expr {($cr + $cf) / 2 * 1e12}]] ;\n"
    append s "      max_transition : [lindex $slews end] ;\n"
    append s "      rise_capacitance : [format %.6f [expr {$cr * 1e12}]] ;\n      fall_capacitance : [format %.6f [expr {$cf * 1e12}]] ;\n"
    if {$p in {CLK0 CLK1}} { append s "      clock : true ;\n" }
    append s "      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n"
    if {$p in {CLK0 CLK1}} {
        # this clock unselected: the other arc's probe
        set k [expr {$p eq "CLK0" ? 1 : 0}]
        append s "      internal_power () {\n        when : \"[expr {$k ? "SEL" : "!SEL"}]\" ;\n"
        append s [sc rise_power [expr {[dict get $fig eu$k.rise] * 1e12}]][sc fall_power [expr {[dict get $fig eu$k.fall] * 1e12}]]
        append s "      }\n"
    }
    append s "    }\n"
}
set dt "del_[llength $slews]x[llength $loads]"; set pt "pwr_[llength $slews]x[llength $loads]"
append s "    pin (\"CLK\") {\n      direction : output ;\n      related_power_pin : \"VPWR\" ;\n      related_ground_pin : \"VGND\" ;\n"
append s "      max_capacitance : [format %.6f [lindex $loads end]] ;\n"
foreach {k p w cond} {0 CLK0 !SEL "SEL == 1'b0" 1 CLK1 SEL "SEL == 1'b1"} {
    append s "      timing () {\n        related_pin : \"$p\" ;\n        timing_sense : positive_unate ;\n        timing_type : combinational ;\n"
    append s "        when : \"$w\" ;\n        sdf_cond : \"$cond\" ;\n"
    foreach {g edge i} {cell_rise rise 0 rise_transition rise 1 cell_fall fall 0 fall_transition fall 1} {
        append s [lib_table $g $dt $slews $loads [list cm_fig $k $edge $i]]
    }
    append s "      }\n"
    append s "      internal_power () {\n        related_pin : \"$p\" ;\n        when : \"$w\" ;\n"
    foreach {g edge} {rise_power rise fall_power fall} { append s [lib_table $g $pt $slews $loads [list cm_fig $k $edge 2]] }
    append s "      }\n"
}
append s "    }\n  }\n"
set f [open $out w]; puts -nonewline $f $s; close $f
set f [open $out.clkmux w]; puts $f $fig; close $f
puts "OCTIM points $npts retries $nretry transients $::cmt::ntran"
puts "OCTIM levels (the unselected clock's level taken; its high level's delay against the low's at c1 c2 c3): [join $lvlog {; }]"
puts "OCTIM seconds probe [expr {($t_probe - $t_start) / 1e3}] tables [expr {($t_tables - $t_probe) / 1e3}]"
