# The list of unmet figures: reads checks/targets.tcl and the measured values under
# build/measured/<id> (one number each, written by the step named in the row); prints every row not
# met (name, goal, measured) and writes build/unmet.md. Exits 0: a missed target does not fail
# a run. With -release it exits 1 when any row is not met.
# usage: tclsh checks/unmet.tcl [-release] [MEASURED_DIR]
set here [file dirname [file normalize [info script]]]
source [file join $here targets.tcl]
set release [expr {[lindex $argv 0] eq "-release"}]
if {$release} { set argv [lrange $argv 1 end] }
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $here .. build measured]}]

# measured value of a target id, or "" when no step wrote it
proc measured {dir id} {
    set f [file join $dir $id]
    if {![file exists $f]} { return "" }
    set fh [open $f]; set v [string trim [read $fh]]; close $fh
    return $v
}
# does value v meet goal {op number}?
proc met {v goal} {
    lassign $goal op g
    if {![string is double -strict $v]} { return 0 }
    return [expr "$v $op $g"]
}
set rows {}
foreach t $octim_targets {
    set v [measured $dir [dict get $t id]]
    if {![met $v [dict get $t goal]]} {
        lappend rows [list [dict get $t id] [dict get $t figure] [dict get $t cond] \
            "[dict get $t goal] [dict get $t unit]" [expr {$v eq "" ? "not measured" : "$v [dict get $t unit]"}]]
    }
}
file mkdir [file join $here .. build]
set f [open [file join $here .. build unmet.md] w]
puts $f "| target | figure | condition | goal | measured |\n|---|---|---|---|---|"
foreach r $rows { puts $f "| [join $r { | }] |" }
close $f
puts "Unmet figures: [llength $rows] of [llength $octim_targets] targets (checks/targets.tcl)"
foreach r $rows {
    lassign $r id fig cond goal v
    puts [format "  UNMET %-18s goal %-12s measured %-16s %s (%s)" $id $goal $v $fig $cond]
}
exit [expr {$release && [llength $rows] ? 1 : 0}]
