# Re-simulation check of a glitch-free clock mux's Liberty arcs (spec kind clkmux): the running
# bench (char/clkmux_bench.tcl) at other clock periods (CLK0 8.1 ns, CLK1 11.3 ns: the other clock
# now the slower) at the bench's 100 ps ramp and load (the scalar values hold at those), against the scalar delay and transition values of the
# CLK0->CLK and CLK1->CLK groups in the Liberty file (both the worst of six successive edges): each
# within 10 %. One result line.
# usage: tclsh char/verify_clkmux.tcl LIB CELL CORNER OUTDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root char corners.tcl]
source [file join $here clkmux_bench.tcl]
lassign $argv lib cell corner out
set subj "cell/$cell $corner"
# LIB: a library, or one cell's group as char.tcl writes it (build/char/<corner>/<cell>.lib);
# the group's text by char/libread.tcl
source [file join [file dirname [file normalize [info script]]] libread.tcl]
set f [open $lib]; set text [read $f]; close $f
if {[catch {libr_cell_text $text $cell $lib} body]} { puts "FAIL resim $subj: cell not in $lib"; exit 0 }
set spec [source [file join $root cells $cell spec.tcl]]
file mkdir $out
set r [clkmux_run $cell $corner $out [dict create p0 8.1e-9 p1 11.3e-9 slew 0.1e-9 load_ff [dict get $spec load_ff] nmax 6]]
set bad {}; set n 0; set worst 0.0
foreach {k p} {0 CLK0 1 CLK1} {
    if {![regexp "related_pin : \"$p\" ;(.*?)\n      \\x7d" $body -> tg]} { puts "FAIL resim $subj: no timing group of $p"; exit 0 }
    foreach {g m} [list cell_rise dr$k cell_fall df$k rise_transition tr$k fall_transition tf$k] {
        if {![regexp "$g \\(\"scalar\"\\) \\x7b\\s*values \\(\"(\[-0-9.eE+\]+)\"\\)" $tg -> v]} { puts "FAIL resim $subj: no $g of $p"; exit 0 }
        set sim [expr {[dict get $r $m] * 1e9}]
        # relative to the simulation, either way (relative to the table let one 11 % high pass)
        set err [expr {abs($sim - $v) / $sim}]
        set worst [expr {max($worst, $err)}]
        incr n
        if {$err > 0.10} { lappend bad "$p $g [format %.4f $v] ns in the Liberty, [format %.4f $sim] ns simulated" }
    }
}
if {[llength $bad]} { puts "FAIL resim $subj: [join $bad {; }]" } else {
    puts "PASS resim $subj: $n scalar values of CLK0->CLK and CLK1->CLK within 10 % at 8.1/11.3 ns clocks (worst [format %.1f [expr {100 * $worst}]] %)"
}
