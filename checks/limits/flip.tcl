# Mutant of the boundary-case runners: every case's expected verdict swapped (PASS <-> FAIL) must
# make every case's line FAIL, so no runner line passes whatever the check said. Runs the runner
# again on the swapped cases (the geometric ones on the check's output of the real run, no KLayout).
# usage: tclsh checks/limits/flip.tcl TOPIC OUTDIR      (one result line on stdout)
#   TOPIC rc: tests/cases/rc_edge; sim: tests/cases/sim_edge; implant, cell_edges: the cases and
#   build/limits/<implant|edges>/check.txt of the real run
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv topic out
file mkdir $out

# a cases file with the expected verdict of every case swapped: word `col` (from 0) of each case
# line, as a Tcl list (tcl 1) or as blank-separated words (tcl 0: the rest of the line kept as
# written). Returns the number of cases.
proc flip {src dst col tcl} {
    set f [open $src]; set lines [split [read $f] \n]; close $f
    set o [open $dst w]; set n 0
    foreach l $lines {
        if {![regexp {^\s*(#|$)} $l]} {
            if {$tcl} {
                lset l $col [dict get {PASS FAIL FAIL PASS} [lindex $l $col]]
            } else {
                set idx [lindex [regexp -all -inline -indices {\S+} $l] $col]
                set l [string replace $l {*}$idx [dict get {PASS FAIL FAIL PASS} [string range $l {*}$idx]]]
            }
            incr n
        }
        puts $o $l
    }
    close $o
    return $n
}

switch -- $topic {
    rc {
        file copy -force {*}[glob [file join $root tests cases rc_edge *]] $out
        set n [flip [file join $root tests cases rc_edge cases.tcl] [file join $out cases.tcl] 2 1]
        set r [exec tclsh [file join $root checks limits rc_cases.tcl] $out [file join $out nets]]
    }
    sim {
        set n [flip [file join $root tests cases sim_edge cases.tcl] [file join $out cases.tcl] 5 1]
        set r [exec tclsh [file join $root checks limits sim_cases.tcl] [file join $out cases.tcl]]
    }
    implant - cell_edges {
        lassign [dict get {implant {implant_edge/cases.txt implant 6} cell_edges {cell_edges_edge/cases.txt edges 5}} $topic] cases dir nf
        set n [flip [file join $root tests cases $cases] [file join $out cases.txt] 1 0]
        set r [exec tclsh [file join $root checks limits expect.tcl] $topic [file join $out cases.txt] $nf [file join $root build limits $dir check.txt]]
    }
}
set lines [split [string trim $r] \n]
set passed [lsearch -all -inline $lines {PASS *}]
if {$n > 0 && [llength $lines] == $n && ![llength $passed]} {
    puts "PASS mutant_limits_flip $topic: all $n cases fail with their expected verdicts swapped"
} else {
    puts "FAIL mutant_limits_flip $topic: $n cases swapped, [llength $lines] lines, [llength $passed] still pass ([string range [lindex $passed 0] 0 120])"
}
