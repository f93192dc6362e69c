# The views agree: every LEF macro has a Liberty cell in each corner and a Verilog module, and
# vice versa; each Liberty area equals the LEF SIZE width x height. One result line per file.
# usage: tclsh crosscheck.tcl LEF VERILOG LIB...
lassign $argv lef vlog
set libs [lrange $argv 2 end]
# read a file
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set sizes {}
foreach line [split [slurp $lef] \n] {
    if {[regexp {^MACRO (\S+)} $line -> m]} { set cur $m }
    if {[regexp {^\s+SIZE ([0-9.]+) BY ([0-9.]+) ;} $line -> w h] && [info exists cur]} { dict set sizes $cur [expr {$w * $h}] }
}
set macros [lsort [dict keys $sizes]]
set mods [lsort [lmap {- m} [regexp -all -inline -line {^module (\S+)} [slurp $vlog]] {set m}]]
puts [expr {$mods eq $macros ? "PASS views_cross [file tail $vlog]: [llength $mods] modules = LEF macros" \
    : "FAIL views_cross [file tail $vlog]: modules and LEF macros differ"}]
foreach lib $libs {
    set t [slurp $lib]
    set cells {}
    foreach {- c a} [regexp -all -inline {cell \("([^"]+)"\) \x7b\s*area : ([0-9.]+) ;} $t] { dict set cells $c $a }
    set bad {}
    if {[lsort [dict keys $cells]] ne $macros} { lappend bad "cells and LEF macros differ" }
    dict for {c a} $cells {
        if {[dict exists $sizes $c] && abs($a - [dict get $sizes $c]) > 1e-3} { lappend bad "$c area $a != LEF [dict get $sizes $c]" }
    }
    puts [expr {[llength $bad] ? "FAIL views_cross [file tail $lib]: [lrange $bad 0 2]" \
        : "PASS views_cross [file tail $lib]: [dict size $cells] cells = LEF macros, areas = LEF sizes"}]
}
