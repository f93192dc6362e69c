# Mutant of the STA point check: the libraries of a points table's corners copied with the
# cell_rise tables of its cells halved (build/harness/points/<name>/); checks/points/sta_points.tcl
# on the copy must give exactly half the STA value it gives on the real library for every
# cell_rise row (it reads the tables, the arc the row names) and FAIL each of them. One result line.
# usage: tclsh checks/points/mutant.tcl NAME TSV LIBDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root char corners.tcl]
source [file join $root char libread.tcl]
lassign $argv name tsv libdir
set subj "mutant_points_halved $name"
if {![file exists $tsv]} { puts "FAIL $subj: $tsv missing"; exit 0 }
set work [file join $root build harness points $name]
file delete -force $work; file mkdir $work
# the rows' corners and cells
set f [open $tsv]; set rows [lsearch -all -inline -not -regexp [split [read $f] \n] {^#|^\s*$}]; close $f
set corners [lsort -unique [lmap l $rows {lindex [split $l \t] 0}]]
set cells [lsort -unique [lmap l $rows {lindex [split $l \t] 1}]]
# a text's numbers halved
proc halfnums {t} {
    set out ""; set pos 0
    foreach m [regexp -all -indices -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $t] {
        lassign $m a b
        append out [string range $t $pos [expr {$a - 1}]] [format %.6f [expr {0.5 * [string range $t $a $b]}]]
        set pos [expr {$b + 1}]
    }
    return "$out[string range $t $pos end]"
}
# every number in the values of the cell_rise groups of a cell's text, halved
proc halve {t} {
    set out ""; set pos 0
    while {[regexp -start $pos -indices {cell_rise \([^)]*\) \{[^\}]*?values \(([^)]*)\)} $t m v]} {
        lassign $v a b
        append out [string range $t $pos [expr {$a - 1}]] [halfnums [string range $t $a $b]]
        set pos [expr {$b + 1}]
    }
    return "$out[string range $t $pos end]"
}
foreach k $corners {
    set lib octim_sc18__[dict get $::octim_corners $k name].lib
    set h [open [file join $libdir $lib]]; set t [read $h]; close $h
    foreach c $cells {
        set ct [libr_cell_text $t $c]
        set i [string first $ct $t]
        set t "[string range $t 0 [expr {$i - 1}]][halve $ct][string range $t [expr {$i + [string length $ct]}] end]"
    }
    set h [open [file join $work $lib] w]; puts -nonewline $h $t; close $h
}
set sp [file join $here sta_points.tcl]
set real [exec tclsh $sp $name $tsv $libdir -work [file join $work real]]
set mut [exec tclsh $sp $name $tsv $work -work [file join $work mutant]]
set n 0; set bad {}
foreach a [split $real \n] b [split $mut \n] {
    if {![regexp { cell_rise: } $a]} continue
    incr n
    if {![regexp {STA ([0-9.]+) ns} $a -> va] || ![regexp {^(\w+) .*STA ([0-9.]+) ns} $b -> mb vb]} { lappend bad "no value: [string range $b 0 120]"; continue }
    if {$mb ne "FAIL" || abs($vb - 0.5 * $va) > 0.01 * $va} { lappend bad "[lindex $b 0] STA $vb (real $va): [string range $b 0 100]" }
}
if {!$n} { puts "FAIL $subj: no cell_rise row in $tsv" } elseif {[llength $bad]} {
    puts "FAIL $subj: [llength $bad] of $n cell_rise rows not caught as half: [lindex $bad 0]"
} else {
    puts "PASS $subj: caught, all $n cell_rise rows FAIL at half the STA value of the real library"
}
