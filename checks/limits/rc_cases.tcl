# Boundary cases of rc_cap (checks/rc/rc_check.tcl, total C per net within 2 %): each case of
# tests/cases/rc_edge/cases.tcl edits the hand-written R+C netlist base_rc.net into OUT/<case>.net
# and runs the real check against base_c.net; the case passes when the check's verdict is the
# expected one and its FAIL lines name exactly the expected nets. One result line per case.
# usage: tclsh checks/limits/rc_cases.tcl CASEDIR OUTDIR      (result lines on stdout)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcells rcnet.tcl]
lassign $argv dir out
file mkdir $out

# the lines of the R+C netlist with one case's edit applied ({} leaves them as they are)
proc edit_netlist {lines edit} {
    lassign $edit op a b c
    set new {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set on [expr {$op ne "" && [string match C* $l] && $a in [lmap x [lrange $w 1 2] {octim::rc::net_of $x}]}]
        switch -- $op {
            "" {}
            scale { if {$on} { set l [join [lreplace $w 3 3 [format %.6gf [expr {$b * [octim::rc::num [lindex $w 3]] * 1e15}]]]] } }
            drop  { if {$on} continue }
            add   { if {$l eq ".ends"} { lappend new "Cadd $a $b $c" } }
            default { error "rc_cases: unknown edit '$op'" }
        }
        lappend new $l
    }
    return $new
}

set f [open [file join $dir base_rc.net]]; set base [split [read $f] \n]; close $f
set f [open [file join $dir cases.tcl]]; set cases [read $f]; close $f
foreach line [split $cases \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign $line name edit expect nets
    set net [file join $out $name.net]
    set o [open $net w]; puts -nonewline $o [join [edit_netlist $base $edit] \n]; close $o
    set r [split [exec tclsh [file join $root checks rc rc_check.tcl] case/$name [file join $dir base_c.net] $net] \n]
    set caps [lsearch -all -inline $r {* rc_cap *}]
    set named [lsort [lmap l [lsearch -all -inline $caps {FAIL *}] {lindex [regexp -inline {net (\S+)} $l] 1}]]
    set got [expr {[llength [lsearch -all $caps {FAIL *}]] ? "FAIL" : ([llength [lsearch -all $caps {PASS *}]] ? "PASS" : "nothing")}]
    set ok [expr {$got eq $expect && $named eq [lsort $nets]}]
    set what [expr {$expect eq "FAIL" ? "FAIL naming net(s) [join $nets ,]" : "PASS"}]
    set saw [expr {$got eq "FAIL" ? "FAIL naming [join $named ,]" : $got}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] limits_rc_cap case/$name: edit {$edit}: expected $what, got $saw ([string range [lindex $caps 0] 0 140])"
}
