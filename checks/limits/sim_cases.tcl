# Boundary cases of the cell benches' judges (checks/sim/judge.tcl: tie cells' 50 mV, the antenna
# diode's and the decaps' limits, the GDI window's 30 mV and 0.10 V margin): each case of
# tests/cases/sim_edge/cases.tcl feeds its measured figures to the judge with the cell's spec.tcl;
# the case passes when the verdict is the expected one and a FAIL line says why (the case's
# regexp). No simulation. One result line per case.
# usage: tclsh checks/limits/sim_cases.tcl CASES      (result lines on stdout)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root checks sim judge.tcl]
set f [open [lindex $argv 0]]; set cases [read $f]; close $f
foreach line [split $cases \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    set over [lassign $line name judge cell corner m expect why]
    set spec [source [file join $root cells $cell spec.tcl]]
    # the case's spec entries (whole top-level values) replace the cell's
    dict for {k v} $over { dict set spec $k $v }
    set r [octim::judge::$judge "case/$name $corner" $spec $corner $m]
    set got [lindex $r 0]
    set ok [expr {$got eq $expect && ($why eq "" || [regexp -- $why $r])}]
    set want [expr {$why eq "" ? $expect : "$expect matching '$why'"}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] limits_sim case/$name: $judge [string map {octim_sc18__ {}} $cell] $corner {$m}: expected $want, got $got ([string range $r 0 150])"
}
