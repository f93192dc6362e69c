# Boundary cases of the 10 % re-simulation checks (issue 22): a cell's characterised group with
# the tables the check compares set to a given factor times the re-simulated value must get the
# expected verdict (11 % high or low: FAIL, 9 %: PASS). The simulated values come from the
# build's own result line of that check (BUILD/res/views/resim.CORNER.CELL.res; the group is
# BUILD/char/CORNER/CELL.lib):
#   arc (char/verify_arc.tcl): the four tables of the re-simulated arc (cell_rise, cell_fall,
#     rise_transition, fall_transition of every timing group of that pin) each scaled by
#     factor x sim / table; the check re-simulates (one small cell: its bench is cheap) and a FAIL
#     must name all four tables;
#   seq (char/verify_seq.tcl): the setup group's rise and fall constraint tables scaled by
#     factor x sim / table; the check judges them against the build's re-simulated value (given,
#     no simulation: the search's 5 ps step would blur a 1 % margin).
# Table rows: check cell corner factor expected. One result line per row.
# usage: tclsh checks/views/resim_edge.tcl TABLE BUILD OUTDIR
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here lib_edit.tcl]
lassign $argv table build out

# the build's result line of the re-simulation check of cell at corner
proc build_line {cell corner} {
    set f [file join $::build res views resim.$corner.$cell.res]
    if {![file readable $f]} { error "no build result $f" }
    set h [open $f]; set l [string trim [read $h]]; close $h
    if {![string match "PASS *" $l]} { error "the build's own check does not pass: [string range $l 0 160]" }
    return $l
}

# one arc case: returns {verdict line}
proc arc_case {lib cell corner f dir} {
    set l [build_line $cell $corner]
    if {![regexp {: (\w+)->(\w+) at .*within 10 % \((.*)\)$} $l -> pin o pairs]} { error "build line not understood: $l" }
    set copy [file join $dir $cell.lib]
    file copy -force $lib $copy
    foreach {grp st} [regsub -all {,} $pairs " "] {
        lassign [split $st /] sim tab
        lib_edit $copy $copy $cell "pin $o, timing related_pin $pin" "every $grp value" [expr {$f * $sim / $tab}]
    }
    set r [exec tclsh [file join $::root char verify_arc.tcl] $copy $cell $corner [file join $dir resim]]
    return [list [lindex $r 0] $r]
}

# one setup case: returns {verdict line}
proc seq_case {lib cell corner f dir} {
    set l [build_line $cell $corner]
    if {![regexp {: (setup_\w+) \w+_constraint at .*: sim ([-0-9.]+) ns, table ([-0-9.]+) ns} $l -> ttype sim tab]} { error "build line not understood: $l" }
    set copy [file join $dir $cell.lib]
    file copy -force $lib $copy
    lib_edit $copy $copy $cell "timing timing_type $ttype" "every rise_constraint value, every fall_constraint value" [expr {$f * $sim / $tab}]
    set r [exec tclsh [file join $::root char verify_seq.tcl] $copy $cell $corner [file join $dir resim] $sim]
    return [list [lindex $r 0] $r]
}

if {![file readable $table]} { puts "FAIL resim_edge [file tail $table]: no table"; exit 0 }
set h [open $table]; set rows [split [read $h] \n]; close $h
set n 0
foreach row $rows {
    if {[string trim $row] eq "" || [string match "#*" $row]} continue
    lassign $row check cell corner f expect
    incr n
    set item "$check.$cell.$corner.x$f"
    set dir [file join $out $item]; file delete -force $dir; file mkdir $dir
    set lib [file join $build char $corner $cell.lib]
    if {[catch {${check}_case $lib $cell $corner $f $dir} res]} { puts "FAIL resim_edge $item: $res"; continue }
    lassign $res v r
    set why ""
    if {$v ne $expect} { set why "$v, $expect expected" }
    if {$check eq "arc" && $v eq "FAIL"} {
        foreach g {cell_rise cell_fall rise_transition fall_transition} { if {![string match "*$g sim*" $r]} { append why " ($g not reported)" } }
    }
    set txt "tables at [format %g [expr {100.0 * ($f - 1)}]] % of the re-simulation: [string range $r 0 260]"
    puts [expr {$why eq "" ? "PASS resim_edge $item: [string tolower $v] as expected; $txt" : "FAIL resim_edge $item: $why; $txt"}]
}
if {!$n} { puts "FAIL resim_edge [file tail $table]: no rows" }
