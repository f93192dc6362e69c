# Merge the per-cell LEFs Magic wrote (build/cells/<c>/<c>.lef) into one library LEF with the
# template's SITE: lib/octim_sc18.lef. Cells in name order, so the file is deterministic.
# Access shapes: Magic writes a pin's whole net as its PORT; a signal pin whose shapes span more
# than a row height (its gate pads joined by a met2 strap across the cell: a clkmux2gf_16's RESET_B,
# 43 rectangles over 108 um; a mux4tg's selects) keeps only the li1/met1 shapes joined (same layer,
# or li1 to met1 through an mcon cut) to the shape under its port label; the rest of that net
# becomes obstruction. OpenROAD's pin access checks every shape of a pin in every access pattern:
# one clkmux2gf_16 alone took it 180 CPU s with the whole nets, 8 with the access shapes. The
# shapes stay in the LEF either way (PORT or OBS), so no other net is routed over them
# (checks/views/lef_shapes.tcl); a pin without a label on one of its li1/met1 shapes keeps them all.
# Pins within a row height stay whole: cut to one end, a mux2tg_1's X (drains joined by a met2
# strap) left 48 routing violations in clkgrid, still open after 30 CPU min.
# usage: tclsh views/mklef.tcl OUT.lef CELL...
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root template template.tcl]

# the rectangles of LEF lines: one {layer x0 y0 x1 y1 line} per RECT line
proc lef_rects {lines} {
    set r {}
    foreach l $lines {
        if {[regexp {^\s*LAYER (\S+) ;} $l -> layer]} continue
        if {[regexp {^\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $l -> x0 y0 x1 y1]} { lappend r [list $layer $x0 $y0 $x1 $y1 $l] }
    }
    return $r
}

# the x extent (um) of lef_rects rectangles, 0 for none
proc rects_width {rects} {
    if {![llength $rects]} { return 0 }
    set x0 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    return [expr {[tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]] - $x0}]
}

# do two rectangles {x0 y0 x1 y1} share an edge or area (a corner alone joins nothing, as in Magic)
proc rects_join {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set w [expr {min($ax1, $bx1) - max($ax0, $bx0)}]; set h [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$w > -1e-6 && $h > -1e-6 && ($w > 1e-6 || $h > 1e-6)}]
}

# do two rectangles overlap with an area
proc rects_overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) - max($ax0, $bx0) > 1e-6 && min($ay1, $by1) - max($ay0, $by0) > 1e-6}]
}

# the access group of a pin: indices into rects (lef_rects) of the li1/met1 shapes joined to the
# one under the label {layer x y}, through same-layer contact or an mcon (mcons: {x0 y0 x1 y1}
# each) under both; empty when the label is on none of them
proc access_group {rects mcons label} {
    lassign $label ll lx ly
    set start ""
    set i 0
    foreach r $rects {
        lassign $r layer x0 y0 x1 y1
        if {$layer eq $ll && $layer in {li1 met1} && $lx >= $x0 - 1e-6 && $lx <= $x1 + 1e-6 && $ly >= $y0 - 1e-6 && $ly <= $y1 + 1e-6} {
            set start $i; break
        }
        incr i
    }
    if {$start eq ""} { return {} }
    set group [list $start]; set todo [list $start]
    while {[llength $todo]} {
        set todo [lassign $todo i]
        lassign [lindex $rects $i] li ax0 ay0 ax1 ay1
        set n -1
        foreach r $rects {
            incr n
            lassign $r lj bx0 by0 bx1 by1
            if {$n in $group || $lj ni {li1 met1}} continue
            set a [list $ax0 $ay0 $ax1 $ay1]; set b [list $bx0 $by0 $bx1 $by1]
            if {$li eq $lj} {
                set joined [rects_join $a $b]
            } else {
                set joined 0
                foreach c $mcons { if {[rects_overlap $c $a] && [rects_overlap $c $b]} { set joined 1; break } }
            }
            if {$joined} { lappend group $n; lappend todo $n }
        }
    }
    return $group
}

# a macro's text with each signal pin wider than span (um) cut to its access group; returns
# {text moved} where moved lists the {layer line} of every shape taken out of a PORT (for the OBS)
proc access_pins {macro labels mcons span} {
    set out {}; set moved {}
    set pin ""; set signal 0; set inport 0
    foreach l [split $macro \n] {
        if {[regexp {^  PIN (\S+)$} $l -> pin]} { set signal 0 }
        if {[regexp {^    USE SIGNAL ;} $l]} { set signal 1 }
        if {$pin ne "" && $signal && [regexp {^    PORT$} $l]} { lappend out $l; set port {}; set inport 1; continue }
        if {$inport} {
            if {![regexp {^    END$} $l]} { lappend port $l; continue }
            set rects [lef_rects $port]
            set keep {}
            if {[dict exists $labels $pin] && [rects_width $rects] > $span} {
                foreach lab [dict get $labels $pin] {
                    set keep [access_group $rects $mcons $lab]
                    if {[llength $keep]} break
                }
            }
            if {![llength $keep]} {
                set out [concat $out $port]
            } else {
                set layer ""; set i 0
                foreach r $rects {
                    if {$i in $keep} {
                        if {[lindex $r 0] ne $layer} { set layer [lindex $r 0]; lappend out "      LAYER $layer ;" }
                        lappend out [lindex $r 5]
                    } else {
                        lappend moved [list [lindex $r 0] [lindex $r 5]]
                    }
                    incr i
                }
            }
            set inport 0
        }
        lappend out $l
    }
    return [list [join $out \n] $moved]
}

# LEF OBS lines of {layer line} pairs, one LAYER line per run of a layer
proc obs_lines {moved} {
    set s ""; set layer ""
    foreach m $moved {
        lassign $m l line
        if {$l ne $layer} { set layer $l; append s "      LAYER $l ;\n" }
        append s "$line\n"
    }
    return $s
}

# the labels file of a cell (views/lef_cuts.py): dict pin -> list of {layer x y}
proc read_labels {file} {
    set d {}
    if {![file exists $file]} { return $d }
    set g [open $file]
    foreach line [split [read $g] \n] {
        if {[llength $line] == 4} { lassign $line p layer x y; dict lappend d $p [list $layer $x $y] }
    }
    close $g
    return $d
}

set t [octim_template]
set out [lindex $argv 0]
set f [open $out w]
puts $f "# octim_sc18 cell LEF, generated by make from the layouts (views/mklef.tcl); do not edit"
puts $f "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n"
puts $f "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"
puts $f "SITE [dict get $t site]\n  CLASS CORE ;\n  SYMMETRY Y ;"
puts $f [format "  SIZE %.3f BY %.3f ;\nEND %s\n" [dict get $t site_w] [dict get $t height] [dict get $t site]]
foreach c [lsort [lrange $argv 1 end]] {
    set g [open [file join $root build cells $c $c.lef]]; set text [read $g]; close $g
    if {![regexp "(MACRO $c\n.*?\nEND $c\n)" $text -> macro]} { puts stderr "mklef: no MACRO $c"; exit 1 }
    # the cell's cut shapes (views/lef_cuts.py) join its obstructions
    set cuts ""
    set cf [file join $root build lef_cuts $c.cuts]
    if {[file exists $cf]} { set g [open $cf]; set cuts [read $g]; close $g }
    set mcons {}
    foreach r [lef_rects [split $cuts \n]] { if {[lindex $r 0] eq "mcon"} { lappend mcons [lrange $r 1 4] } }
    lassign [access_pins $macro [read_labels [file join $root build lef_cuts $c.labels]] $mcons [dict get $t height]] macro moved
    set obs "[obs_lines $moved]$cuts"
    if {$obs ne ""} {
        if {[string first "\n  OBS\n" $macro] >= 0} {
            set macro [string map [list "\n  OBS\n" "\n  OBS\n$obs"] $macro]
        } else {
            set macro [string map [list "\nEND $c\n" "\n  OBS\n$obs  END\nEND $c\n"] $macro]
        }
    }
    puts $f $macro
}
puts $f "END LIBRARY"
close $f
