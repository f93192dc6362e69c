# The kit's table indices of one cell (slews and loads of its first cell_rise table) as a
# char/char.tcl -index file. usage: tclsh char/kit_index.tcl KITLIB CELL OUT.idx
source [file join [file dirname [file normalize [info script]]] libread.tcl]
lassign $argv kit cell out
set r {}
foreach r [libr_records $kit $cell] {
    if {[dict get $r kind] eq "table" && [dict get $r grp] eq "cell_rise"} break
}
if {![dict exists $r grp]} { error "kit_index.tcl: no cell_rise table of $cell in $kit" }
set h [open $out w]; puts $h [list slews [dict get $r i1] loads [dict get $r i2]]; close $h
