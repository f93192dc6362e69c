# Magic batch: draw one PCell test case, then save it, run full DRC, extract for LVS and write GDS.
# env: OCTIM_ROOT (repo), OCTIM_CASE (case .tcl file), OCTIM_OUT (output folder). Cell = case_<file root>.
# Cases without their own tap or guard ring get a tap column on each side (the tap policy:
# devices carry no taps, the row's tap cells do), tied to the body net.
set root $::env(OCTIM_ROOT)
source $root/pcells/pcells.tcl
source $root/pcells/magic_util.tcl

# draw every device of a case; a device with share left sits on the previous one's last column
proc draw_devices {devs} {
    set bb {}; set prev {}
    foreach d $devs {
        set p [dict remove $d name]
        if {$prev ne "" && [dict exists $p share] && [dict get $p share] in {left both}} {
            dict set p x [octim::pc::fet_last_col $prev]
            dict set p y [dict get $prev y]
        }
        set r [octim::pc::fet $p]
        set bb [expr {$bb eq "" ? [dict get $r bbox] : [octim::pc::bbox_union $bb [dict get $r bbox]]}]
        set prev [dict merge $::octim::pc::fet_defaults $p]
    }
    return $bb
}

# flank the drawing with one tap column each side and join them in met1 over the top
proc flank_taps {bb pol bnet} {
    set sp [octim::pc::r diff_tap_space]
    set h [octim::pc::r diff_w_min]
    lassign $bb x0 y0 x1 y1
    set ty [expr {$y0 + [octim::pc::r nwell_enc]}]
    set l [octim::pc::tap [dict create pol $pol x0 [expr {$x0 - $sp}] y0 $ty h $h side left]]
    set r [octim::pc::tap [dict create pol $pol x0 [expr {$x1 + $sp}] y0 $ty h $h side right]]
    # met1 strap over the device joining both taps, li1 risers up to it
    set s [octim::pc::stack_min_size li1 met1]
    set sy0 [expr {$y1 + [octim::pc::r li_space]}]
    foreach t [list $l $r] {
        lassign [octim::pc::tap_li $t] lx0 ly0 lx1 ly1
        set cx [expr {($lx0 + $lx1) / 2}]
        octim::pc::rect locali $lx0 $ly0 $lx1 $sy0
        octim::pc::viastack_nm [list [expr {$cx - $s/2}] $sy0 [expr {$cx + $s/2}] [expr {$sy0 + $s}]] li1 met1
    }
    set cl [expr {([lindex $l 0] + [lindex $l 2]) / 2}]
    set cr [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
    octim::pc::rect metal1 [expr {$cl - $s/2}] $sy0 [expr {$cr + $s/2}] [expr {$sy0 + $s}]
    octim::pc::pin $bnet metal1 [expr {$cl - $s/2}] $sy0 [expr {$cl + $s/2}] [expr {$sy0 + $s}]
    set nb [octim::pc::bbox_union $bb [list [lindex $l 0] $y0 [lindex $r 2] [expr {$sy0 + $s}]]]
    if {$pol eq "p"} { octim::pc::rect nwell {*}[octim::pc::grow $nb [octim::pc::r nwell_enc]] }
}

set case [source $::env(OCTIM_CASE)]
set cell case_[file rootname [file tail $::env(OCTIM_CASE)]]
set out $::env(OCTIM_OUT)
file mkdir $out
cd $out
new_cell $cell
set devs [dict get $case devices]
set bb [draw_devices $devs]
set d0 [lindex $devs 0]
set needtaps 1
foreach d $devs {
    if {([dict exists $d tap] && [dict get $d tap] ne "none") || ([dict exists $d guard] && [dict get $d guard])} { set needtaps 0 }
}
if {$needtaps} {
    set pol [string index [dict get $d0 flavour] 0]
    flank_taps $bb $pol [dict get $d0 nets B]
}
save_drc_extract $cell
quit -noprompt
