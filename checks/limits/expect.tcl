# The verdicts of a geometric check on its boundary cases against the expected ones: CASES has
# one case a line, "NAME EXPECT F3 .. FN WHY" (N fields, then WHY, a regexp the check's FAIL line
# must match, to the end of the line); RESULTS holds the check's lines, one per case
# ("PASS|FAIL <check> cell/NAME: ..."). One line per case: PASS when the check said EXPECT (and WHY
# matched), FAIL otherwise, or when the check wrote no line for the case.
# usage: tclsh checks/limits/expect.tcl TOPIC CASES N RESULTS      (result lines on stdout)
lassign $argv topic cases n results
set f [open $results]; set got [split [read $f] \n]; close $f
set f [open $cases]; set lines [split [read $f] \n]; close $f
foreach line $lines {
    if {[regexp {^\s*(#|$)} $line]} continue
    set w [regexp -all -inline {\S+} $line]
    lassign $w name expect
    set what [lrange $w 2 [expr {$n - 1}]]
    set why [string trim [regsub "^\\s*(\\S+\\s+){$n}" $line {}]]
    if {[llength $w] <= $n} { set why "" }
    set r [lsearch -inline -glob $got "* cell/$name: *"]
    set v [expr {$r eq "" ? "no line" : [lindex $r 0]}]
    set ok [expr {$v eq $expect && ($why eq "" || [regexp -- $why $r])}]
    set want [expr {$why eq "" ? $expect : "$expect matching '$why'"}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] limits_$topic case/$name: $what: expected $want, got $v ([string range $r 0 160])"
}
