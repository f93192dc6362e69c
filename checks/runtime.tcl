# Where the time of a make run went: reads build/times/log (one line per recipe line, written by
# checks/timed.sh: target start end cpu_s) and prints per stage the recipes, CPU seconds and wall
# span (first start to last end), largest CPU first; writes the same table to build/runtime.md.
# usage: tclsh checks/runtime.tcl [LOG]
set log [expr {[llength $argv] ? [lindex $argv 0] : "build/times/log"}]
if {![file exists $log]} { puts "runtime: no $log"; exit 0 }

# the stage a target belongs to: its folder under build/ (res/<check> for results), else its top folder
proc stage {t} {
    set p [file split $t]
    if {[lindex $p 0] eq "build"} {
        if {[lindex $p 1] eq "res"} { return "check [lindex $p 2]" }
        return [lindex $p 1]
    }
    return [lindex $p 0]
}
set f [open $log]; set lines [split [string trim [read $f]] \n]; close $f
set cpu {}; set n {}; set t0 {}; set t1 {}
foreach l $lines {
    if {[llength $l] != 4} continue
    lassign $l t s e c
    set k [stage $t]
    dict incr n $k
    dict set cpu $k [expr {([dict exists $cpu $k] ? [dict get $cpu $k] : 0) + $c}]
    if {![dict exists $t0 $k] || $s < [dict get $t0 $k]} { dict set t0 $k $s }
    if {![dict exists $t1 $k] || $e > [dict get $t1 $k]} { dict set t1 $k $e }
}
set all [tcl::mathfunc::max {*}[dict values $t1]]
set beg [tcl::mathfunc::min {*}[dict values $t0]]
set tot [tcl::mathop::+ {*}[dict values $cpu]]
set rows [lsort -real -decreasing -index 2 [lmap k [dict keys $cpu] {list $k [dict get $n $k] [dict get $cpu $k] [expr {[dict get $t1 $k] - [dict get $t0 $k]}]}]]
set out "| stage | recipe lines | CPU s | wall span s |\n|---|---|---|---|\n"
foreach r $rows { append out [format "| %s | %d | %.0f | %.0f |\n" {*}$r] }
append out [format "| all | %d | %.0f | %.0f |\n" [llength $lines] $tot [expr {$all - $beg}]]
set f [open [file join [file dirname $log] .. runtime.md] w]
puts $f "# Time per stage of the last make run ([exec nproc] cores)\n\n$out"
close $f
puts "Time per stage (CPU s, wall span s; build/runtime.md):"
foreach r [lrange $rows 0 11] { puts [format "  %-22s %6.0f CPU s %6.0f wall s" [lindex $r 0] [lindex $r 2] [lindex $r 3]] }
puts [format "  %-22s %6.0f CPU s %6.0f wall s" all $tot [expr {$all - $beg}]]
