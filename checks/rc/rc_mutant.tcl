# Mutants of the R+C netlist check: a damaged copy of a cell's R+C netlist must fail rc_check.tcl
# for the right reason.
#   nor:  every resistor removed, sub-nodes joined back onto their nets (a C-only netlist under the
#         R+C name): rc_res must fail;
#   cap2: every capacitor on one signal net (the first output) doubled: rc_cap must fail naming it.
# usage: tclsh checks/rc/rc_mutant.tcl KIND CELL       (one result line on stdout)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcells rcnet.tcl]
lassign $argv kind cell
set d [file join $root build cells $cell]
set src [file join $d ${cell}_pex.spice]
set out [file join $root build harness rc]
file mkdir $out
set mut [file join $out $cell.$kind.spice]
set net [lindex [dict get [source [file join $root cells $cell spec.tcl]] outputs] 0]
set f [open $src]; set lines [split [string map {"\n+" " "} [read $f]] \n]; close $f
set o [open $mut w]
set n 0
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    switch -- $kind {
        nor {
            if {[string match R* $l]} { incr n; continue }
            if {[regexp {^[XC]} $l]} { set l [join [lmap x $w {octim::rc::net_of $x}]] }
        }
        cap2 {
            if {[string match C* $l] && $net in [lmap x [lrange $w 1 2] {octim::rc::net_of $x}]} {
                set l [join [lreplace $w 3 3 [format %.6gf [expr {2 * [octim::rc::num [lindex $w 3]] * 1e15}]]]]
                incr n
            }
        }
        default { puts "FAIL mutant_rc_$kind cell/$cell: unknown mutant kind"; exit 0 }
    }
    puts $o $l
}
close $o
set r [exec tclsh [file join $root checks rc rc_check.tcl] cell/$cell [file join $d ${cell}_c.spice] $mut]
set want [dict get [list nor {^FAIL rc_res .*no resistor} cap2 "^FAIL rc_cap .*net $net "] $kind]
set hit [lsearch -regexp -inline [split $r \n] $want]
if {$n > 0 && $hit ne ""} {
    puts "PASS mutant_rc_$kind cell/$cell: caught ($n lines changed; [string range $hit 0 110])"
} else {
    puts "FAIL mutant_rc_$kind cell/$cell: not caught ($n lines changed; check said: [string range [join [split $r \n] { | }] 0 200])"
}
