# Re-simulation check of a glitch-free clock mux's Liberty tables (spec kind clkmux): both arcs,
# CLK0->CLK (when !SEL) and CLK1->CLK (when SEL), at a slew and a load off the table indices
# (midway between the two indices below the middle one and the middle one, as char/verify_arc.tcl),
# on a bench unlike the characteriser's (char/clkmux_bench.tcl cmt_clocks): RESET_B released with
# SEL at the arc's level, both clocks running (the other clock's period 1.37 x, so its level at the
# measured edges varies), four output pulses after the side has opened. The slowest of them (the
# tables hold the slower level of the unselected clock) against the bilinear interpolation of the
# arc's cell_rise / cell_fall / rise_transition / fall_transition: each within 10 %. One result line.
# usage: tclsh char/verify_clkmux.tcl LIB CELL CORNER OUTDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root char corners.tcl]
source [file join $here clkmux_bench.tcl]
source [file join $here libread.tcl]
lassign $argv lib cell corner out
set subj "cell/$cell $corner"
# LIB: a library, or one cell's group as char.tcl writes it (build/char/<corner>/<cell>.lib)
set f [open $lib]; set text [read $f]; close $f
if {[catch {lindex [libr_parse [libr_cell_text $text $cell $lib]] 0} top]} { puts "FAIL resim $subj: cell not in $lib"; exit 0 }
# the tables of CLK per related pin: CLKk -> group -> {index_1 index_2 rows}
set tabs {}
foreach p [lindex $top 3] {
    if {[lindex $p 0] ne "pin" || [lindex $p 1] ne "CLK"} continue
    foreach g [lindex $p 3] {
        lassign $g type - ga kids
        if {$type ne "timing" || ![dict exists $ga related_pin]} continue
        foreach kid $kids {
            lassign $kid grp - ka
            if {![dict exists $ka index_2]} continue
            dict set tabs [dict get $ga related_pin] $grp [list [libr_nums [dict get $ka index_1]] [libr_nums [dict get $ka index_2]] \
                [lmap r [regexp -all -inline {"[^"]*"} [dict get $ka values]] {libr_nums $r}]]
        }
    }
}
set groups {cell_rise cell_fall rise_transition fall_transition}
foreach p {CLK0 CLK1} {
    foreach g $groups { if {![dict exists $tabs $p $g]} { puts "FAIL resim $subj: no $g table of $p -> CLK in $lib"; exit 0 } }
}
# the point: off the indices
lassign [dict get $tabs CLK0 cell_rise] i1 i2
set m [expr {[llength $i1] / 2}]
set s [expr {([lindex $i1 [expr {$m - 1}]] + [lindex $i1 $m]) / 2.0}]
set l [expr {([lindex $i2 [expr {$m - 1}]] + [lindex $i2 $m]) / 2.0}]
# the clock period: each half holds ramp + delay + 4 x transition + 0.3 ns by the tables, at least
# 1.6 ns (the synchronisers' flops: ~1.2 ns high phase at ss)
set ramp [expr {$s * 1e-9 / 0.6}]
set half 1.6e-9
dict for {p g} $tabs {
    foreach {d t} {cell_rise rise_transition cell_fall fall_transition} {
        set half [expr {max($half, $ramp + ([cm_interp [dict get $g $d] $s $l] + 4 * [cm_interp [dict get $g $t] $s $l]) * 1e-9 + 0.3e-9)}]
    }
}
file mkdir $out
cmt_start $cell $corner $out [sim_netlist $root $cell]
set bad {}; set shown {}
foreach k {0 1} {
    set r [cmt_clocks $k $ramp [expr {$l * 1e-12}] [expr {2 * $half}] [expr {2.74 * $half}] 2 4]
    if {![dict get $r ok]} { cmt_stop; puts "FAIL resim $subj: CLK not at its rail before a measured edge of CLK$k (period [format %.2f [expr {2e9 * $half}]] ns)"; exit 0 }
    foreach {g x} {cell_rise dr cell_fall df rise_transition tr fall_transition tf} {
        set sim [expr {[tcl::mathfunc::max {*}[dict get $r $x]] * 1e9}]
        set tab [cm_interp [dict get $tabs CLK$k $g] $s $l]
        lappend shown [format "%s %.4f/%.4f" $g $sim $tab]
        # within 10 % of the simulation, either way (relative to the table let one 11 % high pass; issue 22)
        if {abs($sim - $tab) > 0.10 * $sim} { lappend bad [format "CLK$k %s sim %.4f ns table %.4f ns (%+.0f %%)" $g $sim $tab [expr {100 * ($tab - $sim) / $sim}]] }
    }
    if {$k == 0} { set shown [list "CLK0: [join $shown {, }]"] } else { set shown [list [lindex $shown 0] "CLK1: [join [lrange $shown 1 end] {, }]"] }
}
cmt_stop
set at "[format %g $s] ns, [format %g $l] pF, clocks [format %.2f [expr {2e9 * $half}]] / [format %.2f [expr {2.74e9 * $half}]] ns"
if {[llength $bad]} {
    puts "FAIL resim $subj: at $at: [join $bad {; }]"
} else {
    puts "PASS resim $subj: CLK0->CLK and CLK1->CLK at $at within 10 % (sim/table ns: [join $shown {; }])"
}
