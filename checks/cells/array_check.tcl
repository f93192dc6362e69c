# Checks on the extracted abutment array: every cell is in it, and in every instance the wells
# reach the rails (VPB on the VPWR net, VNB on the VGND net), which only the tap cells can do.
# Cells without devices do not appear in the extracted netlist: for them the array's .mag must
# place them (their wells are then part of their neighbours', whose check covers the join).
# usage: tclsh array_check.tcl ARRAY.spice ARRAY.mag CELL... ; one result line per cell
lassign $argv fn mag
set cells [lrange $argv 2 end]
set f [open $mag]; set magtext [read $f]; close $f
set f [open $fn]; set text [string map {"\n+" " "} [read $f]]; close $f
# port order of each cell's subcircuit
foreach {- name ports} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $text] { set order($name) $ports }
set top [lindex [regexp -inline {\.subckt octim_array\s*\n(.*?)\n\.ends} $text] 1]
foreach c $cells { set n($c) 0; set bad($c) {} }
foreach line [split $top \n] {
    if {![string match X* $line]} continue
    set w [lrange $line 1 end]
    set c [lindex $w end]
    if {![info exists n($c)]} continue
    incr n($c)
    foreach p [lrange $w 0 end-1] q $order($c) { set pin($q) $p }
    foreach {well rail} {VPB VPWR VNB VGND} {
        if {[info exists pin($well)] && $pin($well) ne $pin($rail)} { lappend bad($c) "[lindex $line 0] $well!=$rail" }
    }
    array unset pin
}
foreach c $cells {
    set used [llength [regexp -all -inline -line "^use $c " $magtext]]
    if {$n($c) == 0 && $used > 0 && ![regexp -line "^\\.subckt $c " $text]} {
        puts "PASS array_wells cell/$c: $used instances placed (no devices to extract)"
    } elseif {$n($c) == 0} {
        puts "FAIL array_wells cell/$c: not in the array"
    } elseif {[llength $bad($c)]} {
        puts "FAIL array_wells cell/$c: [lrange $bad($c) 0 2]"
    } else {
        puts "PASS array_wells cell/$c: $n($c) instances, wells on the rails"
    }
}
