#!/usr/bin/env tclsh
# Self-test helper: tclsh fake_ext2spice.tcl CASEFILE CELL OUT.spice
# Writes a netlist shaped like Magic's "ext2spice lvs" output for the devices of a case:
# one X device per finger (w = per-finger W), drain/source alternating between fingers
# (shared diffusion), times m copies.
lassign $argv casefile cell out
set case [source $casefile]
set ports {}
set lines {}
set k 0
foreach dev [dict get $case devices] {
    set fl [dict get $dev flavour]
    set W [dict get $dev W]; set L [dict get $dev L]
    set nf [expr {[dict exists $dev nf] ? [dict get $dev nf] : 1}]
    set m  [expr {[dict exists $dev m]  ? [dict get $dev m]  : 1}]
    set n [dict get $dev nets]
    foreach p {D G S B} { set net [dict get $n $p]; if {$net ni $ports} { lappend ports $net } }
    set ad [format %.4g [expr {$W * 0.29}]]; set pd [format %.4g [expr {2 * ($W + 0.29)}]]
    for {set c 0} {$c < $m} {incr c} {
        for {set f 0} {$f < $nf} {incr f} {
            if {$f % 2 == 0} { set a [dict get $n D]; set b [dict get $n S] } \
            else             { set a [dict get $n S]; set b [dict get $n D] }
            lappend lines "X$k $a [dict get $n G] $b [dict get $n B] sky130_fd_pr__$fl ad=$ad pd=$pd as=$ad ps=$pd w=$W l=$L"
            incr k
        }
    }
}
set f [open $out w]
puts $f "* SPICE3 file created from $cell.ext - technology: sky130A\n"
puts $f ".subckt $cell [join $ports]"
foreach l $lines { puts $f $l }
puts $f ".ends"
close $f
