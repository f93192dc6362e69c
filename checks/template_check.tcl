# The template dict agrees with the kit and with itself: tracks equal ORFS sky130hd make_tracks.tcl,
# the row is a whole number of met1 tracks, the latch-up distance is the Magic tech's LU.2/LU.3
# figure, the tap pitch keeps every diffusion inside it, and the committed site LEF is current.
set here [file dirname [info script]]
source [file join $here .. template template.tcl]
source [file join $here .. pcells rules.tcl]
set t [octim_template]
# print one result line
proc res {ok name msg} { puts [expr {$ok ? "PASS template $name" : "FAIL template $name: $msg"}] }

set mt [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]
set f [open $mt]; set txt [read $f]; close $f
foreach layer {li1 met1 met2} {
    regexp "make_tracks $layer (\[^\n\]*)" $txt -> args
    set kit {}
    foreach {k v} $args { dict set kit [string trimleft $k -] $v }
    set ours [dict get $t tracks $layer]
    set ok 1
    foreach k {x_offset x_pitch y_offset y_pitch} { if {abs([dict get $kit $k] - [dict get $ours $k]) > 1e-9} { set ok 0 } }
    res $ok tracks_$layer "ours $ours, ORFS $kit"
}
set h [dict get $t height]
res [expr {abs($h - 6.12) < 1e-9 && abs($h - [dict get $t ntracks] * [dict get $t tracks met1 y_pitch]) < 1e-9}] row_height "height $h"
res [expr {abs([dict get $t site_w] - [dict get $t tracks li1 x_pitch]) < 1e-9}] site_width "site [dict get $t site_w]"

set f [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]; set tech [read $f]; close $f
set ok 1
foreach r {LU.2 LU.3} {
    if {![regexp "distance to \[PN\]-tap must be < (\[0-9.\]+)um \\([string map {. \\.} $r]\\)" $tech -> d]} { set ok 0; set d ? }
    if {$d != [dict get $t lu_dist]} { set ok 0 }
}
res $ok lu_distance "template [dict get $t lu_dist], Magic tech $d"
set gap [expr {[dict get $t tap_pitch] - [dict get $t tap_sites] * [dict get $t site_w]}]
res [expr {$gap / 2.0 < [dict get $t lu_dist] && abs([dict get $t tap_pitch_sites] * [dict get $t site_w] - [dict get $t tap_pitch]) < 1e-6}] \
    tap_pitch "pitch [dict get $t tap_pitch], half gap [expr {$gap/2.0}]"
set nw [dict get $t nwell_y0]
lassign [dict get $t nmos_zone] n0 n1; lassign [dict get $t pmos_zone] p0 p1
res [expr {$n1 + [octim::rules::v nwell_ndiff] <= $nw + 1e-9 && $p0 - [octim::rules::v nwell_enc] >= $nw - 1e-9 && $p1 <= $h && $n0 >= 0}] zones "nmos $n0..$n1, nwell $nw, pmos $p0..$p1"

set tmp [file join build template_check.lef]
file mkdir build
octim_template_lef $tmp
set f [open $tmp]; set a [read $f]; close $f
set f [open [file join $here .. template octim_sc18_site.lef]]; set b [read $f]; close $f
res [expr {$a eq $b}] site_lef "template/octim_sc18_site.lef differs from a fresh generation"
