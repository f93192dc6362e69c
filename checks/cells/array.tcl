# Magic batch: the abutment array. Two rows, the second mirrored about the shared VPWR rail; every
# cell appears side by side with itself and with its own mirror (flipped left-right); tap cells
# stand at the template's pitch. Writes octim_array.mag/.gds, drc_magic.txt and the extracted
# octim_array.spice (hierarchical: one X line per instance).
# env: OCTIM_ROOT, OCTIM_OUT, OCTIM_CELLS (names, built under build/cells), OCTIM_TAPS (1, or 0 for
# the mutant that leaves the taps out).
set root $::env(OCTIM_ROOT)
source $root/template/template.tcl
source $root/pcells/magic_util.tcl
set T [octim_template]
set out $::env(OCTIM_OUT)
file mkdir $out
cd $out
set tap [dict get $T tap_cell]
set taps $::env(OCTIM_TAPS)
set H [dict get $T height]
set site [dict get $T site_w]
set maxgap [expr {[dict get $T tap_pitch] - [dict get $T tap_sites] * $site}]
# cell widths from their FIXED_BBOX (lambda = 0.01 um with magscale 1 2)
foreach c [concat $tap $::env(OCTIM_CELLS)] {
    addpath $root/build/cells/$c
    load $c
    set w($c) [expr {[lindex [property FIXED_BBOX] 2] * 0.005}]
}
new_cell octim_array
# place one instance: x (um) of its left edge, row 0 or 1, flip 1 = mirrored left-right
proc place {c x row flip} {
    global H w
    set orient [expr {$row == 0 ? ($flip ? "h" : "0") : ($flip ? "180" : "v")}]
    set px [expr {$flip ? $x + $w($c) : $x}]
    set py [expr {$row == 0 ? 0 : 2 * $H}]
    getcell $c child 0 0 parent [format %.3fum $px] [format %.3fum $py] $orient
}
# the row sequence: each cell three times (itself, itself, its mirror), a tap whenever the
# stretch since the last tap would pass the policy's gap
set seq {}
foreach c $::env(OCTIM_CELLS) {
    if {$c eq $tap} continue
    lappend seq [list $c 0] [list $c 0] [list $c 1]
}
foreach row {0 1} {
    set x 0.0; set since 0.0
    if {$taps} { place $tap $x $row 0; set x [expr {$x + $w($tap)}] }
    foreach item $seq {
        lassign $item c flip
        if {$taps && $since + $w($c) > $maxgap + 1e-6} {
            place $tap $x $row 0; set x [expr {$x + $w($tap)}]; set since 0.0
        }
        place $c $x $row $flip
        set x [expr {$x + $w($c)}]; set since [expr {$since + $w($c)}]
    }
    if {$taps} { place $tap $x $row 0; set x [expr {$x + $w($tap)}] }
}
puts "array width [format %.2f $x] um"
save octim_array
write_drc octim_array [drc_full_count]
gds write octim_array.gds
extract all
ext2spice lvs
ext2spice -o octim_array.spice
quit -noprompt
