# ORFS TAPCELL_TCL for octim_sc18: our tap cell at the template's pitch (flow/platform/tapcell.tcl,
# one source for both flows). OpenROAD staggers the taps of inner rows (each row every 2 x distance,
# neighbours offset) but fills the first and last rows at twice that density, so there a tap sits
# right above/below a tap of the next row. tap_1's nsdm/psdm stop 0.13 um inside the cell edge, so
# two taps stacked across a row boundary face each other at 0.26 um, which the kit KLayout deck flags
# (nsdm.1/psdm.1: 399 markers on gcd's def2stream GDS; the plain flow's Magic-written GDS hid them).
# The stacked taps of the two boundary rows are removed: those rows keep one tap every 2 x distance,
# the pitch every inner row has, which the template's tap policy (LU.2/LU.3) is sized for.
source $::env(OCTIM_ROOT)/template/template.tcl
source $::env(OCTIM_ROOT)/flow/platform/tapcell.tcl

# remove each tap of the first and last row that has a tap of the neighbouring row at the same x
proc unstack_boundary_taps {tapname} {
    set block [ord::get_db_block]
    set taps {}
    foreach i [$block getInsts] {
        if {[[$i getMaster] getName] eq $tapname} { lassign [$i getLocation] x y; dict lappend taps $y [list $x $i] }
    }
    set ys [lsort -integer [dict keys $taps]]
    if {[llength $ys] < 2} { return 0 }
    set n 0
    foreach {edge next} [list [lindex $ys 0] [lindex $ys 1] [lindex $ys end] [lindex $ys end-1]] {
        set xs [lmap p [dict get $taps $next] {lindex $p 0}]
        foreach p [dict get $taps $edge] {
            lassign $p x inst
            if {$x in $xs} { odb::dbInst_destroy $inst; incr n }
        }
    }
    puts "OCTIM boundary taps removed $n"
    return $n
}
unstack_boundary_taps [dict get [octim_template] tap_cell]
