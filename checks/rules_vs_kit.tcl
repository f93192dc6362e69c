# Every value of pcells/rules.tcl whose rule Magic's sky130A tech states must equal the tech's
# number for that rule (so no value is retyped wrong). One result line per rule; rules the
# Magic tech does not state are listed as "NOTE", not counted.
source [file join [file dirname [info script]] .. pcells rules.tcl]
set tech $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
set f [open $tech]; set text [read $f]; close $f
# join continued lines, then keep the statements of the drc section
set text [string map [list "\\\n" " "] $text]
set drc [lindex [regexp -inline {\ndrc\n(.*?)\nend\n} $text] 1]
set stmts [split $drc "\n"]
foreach {key val} $octim::rules::table {
    lassign $val v rule
    set want [expr {[string match *_area $key] ? round($v * 1e6) : round($v * 1000)}]
    set seen {}; set ok 0
    foreach s $stmts {
        if {![regexp {"([^"]*)"} $s -> msg]} continue
        if {![regexp "\[( ,\]\\m[string map {. \\.} $rule]\\M\[) ,+\]" $msg]} continue
        set nums [regexp -all -inline {\m\d+\M} [string range $s 0 [string first \" $s]]]
        lappend seen {*}$nums
        if {$want in $nums} { set ok 1 }
    }
    if {$seen eq ""} {
        puts "NOTE rules_vs_kit $key: $rule not stated in the Magic tech"
    } elseif {$ok} {
        puts "PASS rules_vs_kit $key"
    } else {
        puts "FAIL rules_vs_kit $key: $rule is [lsort -unique $seen] in the tech, table has $want"
    }
}
