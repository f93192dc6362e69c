# Run a table of Liberty edits through the views equality check: each row (file, cell, where,
# what, change, expected; see checks/views/lib_edit.tcl) is applied to a copy of the committed
# file, and checks/views/lib_equal.tcl judges the copy against the regenerated file while every
# other Liberty file stays as committed. A row passes when the edited file gets the expected
# verdict (a FAIL must name the edited cell: the edit caused it) and every other file its PASS.
# The committed files must equal the regenerated ones first, or no row shows anything.
# One result line per row; a missing table is a FAIL line.
# usage: tclsh checks/views/lib_cases.tcl CHECK TABLE REGENDIR COMMITDIR OUTDIR LIBFILE...
set here [file dirname [file normalize [info script]]]
source [file join $here lib_equal.tcl]
source [file join $here lib_edit.tcl]
lassign $argv check table regen commit out
set files [lrange $argv 5 end]

# the rows of a table: list of {file cell where what change expected}
proc case_rows {table} {
    set h [open $table]; set rows {}
    foreach line [split [read $h] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set f [split $line \t]
        if {[llength $f] != 6} { error "row '$line': [llength $f] tab-separated fields, 6 wanted" }
        lappend rows [lmap x $f {string trim $x}]
    }
    close $h
    return $rows
}

# the verdict of one file: {PASS ""} or {FAIL message}
proc verdict {a b} {
    set m [lib_equal $a $b]
    return [expr {$m eq "" ? [list PASS ""] : [list FAIL $m]}]
}

if {![file readable $table]} { puts "FAIL $check [file tail $table]: no table $table (../shared beside the checkout?)"; exit 0 }
if {[catch {case_rows $table} rows]} { puts "FAIL $check [file tail $table]: $rows"; exit 0 }
if {![llength $rows]} { puts "FAIL $check [file tail $table]: no rows"; exit 0 }
set ::lib_equal_keep [concat [lmap f $files {file normalize [file join $regen $f]}] [lmap f $files {file normalize [file join $commit $f]}]]
# the committed files as they are: each must PASS, else the rows prove nothing
set base {}
foreach f $files {
    if {![file exists [file join $regen $f]] || ![file exists [file join $commit $f]]} { dict set base $f [list FAIL "missing"]; continue }
    dict set base $f [verdict [file join $regen $f] [file join $commit $f]]
}
set n 0
foreach row $rows {
    incr n
    lassign $row file cell where what change expect
    set item "row$n"
    set desc "$file $cell, $where: $what x $change"
    if {$file ni $files} { puts "FAIL $check $item: $file is not one of the Liberty files ($files)"; continue }
    set bad {}
    foreach f $files { if {[lindex [dict get $base $f] 0] ne "PASS"} { lappend bad "$f [lindex [dict get $base $f] 1]" } }
    if {[llength $bad]} { puts "FAIL $check $item: the committed files already differ from the regenerated ones ([join $bad {; }])"; continue }
    set dir [file join $out $item]
    file delete -force $dir; file mkdir $dir
    set copy [file join $dir $file]
    if {[catch {lib_edit [file join $commit $file] $copy $cell $where $what $change} done]} { puts "FAIL $check $item: edit not applied: $done ($desc)"; continue }
    lassign [verdict [file join $regen $file] $copy] v m
    set why ""
    if {$v ne $expect} { set why "$v, $expect expected" }
    if {$v eq "FAIL" && ![string match "*cell $cell*" $m]} { append why " (the difference is not in $cell)" }
    # the other files as committed: their PASS (a single file fails, the rest pass)
    set others {}
    foreach f $files { if {$f ne $file} { lappend others "[file rootname $f] [lindex [dict get $base $f] 0]" } }
    set txt "$desc ($done): [string tolower $v][expr {$m ne "" ? " ([string range $m 0 220])" : ""}], others [join $others {, }]"
    puts [expr {$why eq "" ? "PASS $check $item: $txt" : "FAIL $check $item: $why: $txt"}]
}
