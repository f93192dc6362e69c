# Re-simulation check of a Liberty file: for one cell, take its slowest arc (largest delay at the
# middle of its table), simulate it with a bench of its own at a slew and a load that are not
# table indices (midway between the two indices below the middle one and the middle one) in every
# sensitising state of the other inputs, and compare the worst delay and transition of both output
# edges with the table's bilinear interpolation (the worst of the pin's timing groups, one per
# sense): each within 10 %. One result line.
# usage: tclsh char/verify_arc.tcl LIB CELL CORNER OUTDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root char bench.tcl]
source [file join $here arcs.tcl]
lassign $argv lib cell corner out
# flops, latches and clock gates: their setup is re-measured instead (char/verify_seq.tcl)
if {[dict get [source [file join $root cells $cell spec.tcl]] kind] eq "seq"} { puts [exec tclsh [file join $here verify_seq.tcl] {*}$argv]; exit 0 }
# glitch-free clock muxes: their scalar arcs re-simulated at other clock periods (char/verify_clkmux.tcl)
if {[dict get [source [file join $root cells $cell spec.tcl]] kind] eq "clkmux"} { puts [exec tclsh [file join $here verify_clkmux.tcl] {*}$argv]; exit 0 }
file mkdir $out
set subj "cell/$cell $corner"
# LIB: a library, or one cell's group as char.tcl writes it (build/char/<corner>/<cell>.lib);
# the group's text by char/libread.tcl
source [file join [file dirname [file normalize [info script]]] libread.tcl]
set f [open $lib]; set text [read $f]; close $f
if {[catch {libr_cell_text $text $cell $lib} body]} { puts "FAIL resim $subj: cell not in $lib"; exit 0 }
# numbers of a quoted list
proc nums {s} { return [regexp -all -inline {[-0-9.eE+]+} $s] }
# the tables of each timing group: related pin -> group -> list of {idx1 idx2 rows}, one per sense
set tabs {}
# (every quantifier non-greedy: in a Tcl regexp the first quantifier sets the preference of all)
foreach {- pin tg} [regexp -all -inline {timing \(\) \x7b\s*?related_pin : "(\w+?)" ;(.*?)\n      \x7d} $body] {
    foreach grp {cell_rise cell_fall rise_transition fall_transition} {
        if {![regexp "$grp \\(\"\\w+?\"\\) \\x7b\\s*index_1 \\((\[^)\]*)\\) ;\\s*index_2 \\((\[^)\]*)\\) ;\\s*values \\((.*?)\\) ;" $tg -> i1 i2 vals]} continue
        set rows [lmap r [regexp -all -inline {"[^"]*"} $vals] {nums $r}]
        set have [expr {[dict exists $tabs $pin $grp] ? [dict get $tabs $pin $grp] : {}}]
        dict set tabs $pin $grp [linsert $have end [list [nums $i1] [nums $i2] $rows]]
    }
}
if {![dict size $tabs]} { puts "PASS resim $subj: no timing arcs (nothing to re-simulate)"; exit 0 }
# bilinear interpolation of a table {index_1 index_2 rows} at (s, l), as STA (char/libread.tcl)
proc interp {tab s l} { lassign $tab i1 i2 rows; return [libr_interp [dict create i1 $i1 i2 $i2 rows $rows] $s $l] }
# the worst (largest) of a pin's tables of one group at (s, l)
proc interp_worst {tl s l} { return [tcl::mathfunc::max {*}[lmap t $tl {interp $t $s $l}]] }
# slowest arc: largest of cell_rise/cell_fall at the middle of the table
set worst -1; set pin ""
dict for {p g} $tabs {
    foreach grp {cell_rise cell_fall} {
        foreach t [dict get $g $grp] {
            set m [expr {[llength [lindex $t 0]] / 2}]
            set v [lindex $t 2 $m $m]
            if {$v > $worst} { set worst $v; set pin $p }
        }
    }
}
lassign [lindex [dict get $tabs $pin cell_rise] 0] i1 i2
set m [expr {[llength $i1] / 2}]
set s [expr {([lindex $i1 [expr {$m - 1}]] + [lindex $i1 $m]) / 2.0}]
set l [expr {([lindex $i2 [expr {$m - 1}]] + [lindex $i2 $m]) / 2.0}]
# the bench: every sensitising state of the pin, one rise and one fall of the input each
set spec [source [file join $root cells $cell spec.tcl]]
set c [dict get $::octim_corners $corner]
set vdd [dict get $c vdd]
set o [lindex [dict get $spec outputs] 0]
lassign [bench_netlist [sim_netlist $root $cell] $out $cell] net ports
set ramp [expr {$s * 1e-9 / 0.6}]
set half [dict get $c resim_half]
set deck [file join $out $cell.$corner.resim.spice]
set g [open $deck w]
puts $g "* re-simulation of $cell $pin -> $o, slew $s ns, load $l pF, $corner"
bench_header $g $corner $net
puts $g "X1 $ports $cell\nCl $o 0 ${l}p"
# every sensitising state of each sense (char/arcs.tcl): the tables must hold the worst of them
set senses {}
foreach a [arc_states [dict get $spec lib_function] [dict get $spec inputs]] {
    lassign $a p sense sts
    if {$p eq $pin} { foreach vals $sts { lappend senses $sense $vals } }
}
set i 0
set mid [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
set ctl ""
foreach {sense vals} $senses {
    foreach p [dict get $spec inputs] {
        if {$p eq $pin} continue
        append ctl "alter V$p dc=[expr {[dict get $vals $p] * $vdd}]\n"
    }
    # largest step 5 ps: against 1 ps every figure of mux4tg_1, clkbuf_16, mux2gdi_1, nand2_1 and
    # mux2i_16 at tt/ss moved <= 1 % (a 31 ps transition most), at 1/1.5-1/3 of the CPU (issue 11)
    append ctl "tran 1p [expr {2 * $half + 1e-10}] 0 5p\n"
    set oe [expr {$sense eq "positive" ? {rise fall} : {fall rise}}]
    foreach e {rise fall} oedge $oe from [list 0 [expr {1e-10 + $half}]] {
        append ctl "meas tran d${i}_$oedge trig v($pin) val=$mid $e=1 targ v($o) val=$mid $oedge=1\n"
        set y0 [expr {$oedge eq "rise" ? $lo : $hi}]; set y1 [expr {$oedge eq "rise" ? $hi : $lo}]
        append ctl "meas tran t${i}_$oedge trig v($o) val=$y0 td=$from $oedge=1 targ v($o) val=$y1 td=$from $oedge=1\n"
    }
    incr i
}
foreach p [dict get $spec inputs] {
    if {$p eq $pin} {
        puts $g "V$p $p 0 PULSE(0 $vdd 0.1n $ramp $ramp [expr {$half - $ramp}] [expr {2 * $half}])"
    } else { puts $g "V$p $p 0 0" }
}
puts $g ".control\nset num_threads=1\n$ctl.endc\n.end"
close $g
catch {exec stdbuf -oL ngspice -b $deck 2>@1} log
set log [string tolower $log]
# worst over all the sensitising states, as the table must hold (issue 20)
set fails {}; set shown {}
foreach {kind grp} {d_rise cell_rise d_fall cell_fall t_rise rise_transition t_fall fall_transition} {
    set sim -1
    for {set j 0} {$j < $i} {incr j} {
        set key [string map [list _ "${j}_"] $kind]
        if {![regexp -line "^$key\\s+=\\s+(\\S+)" $log -> v]} { puts "FAIL resim $subj: no $key"; exit 0 }
        set sim [expr {max($sim, abs($v) * 1e9)}]
    }
    set tab [interp_worst [dict get $tabs $pin $grp] $s $l]
    # within 10 % of the simulated value, either way (issue 22: relative to the table, a table
    # 11 % high passed)
    set err [expr {abs($sim - $tab) / $sim}]
    lappend shown [format "%s %.4f/%.4f" $grp $sim $tab]
    if {$err > 0.10} { lappend fails [format "%s sim %.4f ns table %.4f ns (%.0f %%)" $grp $sim $tab [expr {$err * 100}]] }
}
if {[llength $fails]} {
    puts "FAIL resim $subj: $pin->$o at [format %g $s] ns, [format %g $l] pF: [join $fails {; }]"
} else {
    puts "PASS resim $subj: $pin->$o at [format %g $s] ns, [format %g $l] pF within 10 % ([join $shown {, }])"
}
