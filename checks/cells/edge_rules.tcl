# The cell-edge policy for checks/cells/edge_check.py, from the one rule table (pcells/rules.tcl)
# and the template: one line per checked GDS layer "edge NAME LAYER DATATYPE HALF_UM RULE", then
# "keep ..." lines for the shapes the template draws to abut (rails, wells) and "band ..." for the
# nwell band every cell carries. Any two cells placed side by side (either one mirrored), or in the
# rows above and below (mirrored about the shared rail), then keep each layer's spacing if every
# shape of that layer stays half the spacing inside every edge (rails aside).
# Layers not listed: the cuts (licon, mcon, via) lie inside li1/met1/met2 with their enclosure, so
# a cut that is too close to an edge makes its metal too close as well (li1 0.085 + 0 >= licon
# 0.085, met1 0.07 + 0.03 >= mcon 0.095, met1 0.07 + 0.055 >= via 0.085); the implants have their
# own policy (on the edge or >= 0.38 um inside: checks/cells/implant_check.py).
# usage: tclsh checks/cells/edge_rules.tcl > FILE
set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/pcells/rules.tcl
source $root/template/template.tcl
set T [octim_template]

# half of a rule value (um), rounded to the 5 nm grid upwards (a shape on the grid at that distance keeps the rule)
proc half {key} { return [format %.3f [expr {ceil(500.0 * [octim::rules::v $key] / 5.0) * 5 / 1000.0}]] }

# layer: name, GDS layer/datatype (sky130 GDS map), rule key of its spacing
foreach {name l d key} {
    diff  65 20 diff_tap_space
    tap   65 44 diff_tap_space
    poly  66 20 poly_space
    npc   95 20 npc_space
    li1   67 20 li_space
    met1  68 20 m1_space
    met2  69 20 m2_space
} {
    puts "edge $name $l $d [half $key] [octim::rules::name $key]"
}
# the rails: met1 (rail_w) and li1 (li_w) stripes centred on the bottom and top edge, the width of the cell
set h [dict get $T height]
foreach {name l d w} [list met1 68 20 [dict get $T rail_w] li1 67 20 [octim::rules::v li_w]] {
    foreach y [list 0 $h] {
        puts [format "keep %s %d %d %.3f %.3f" $name $l $d [expr {$y - $w / 2}] [expr {$y + $w / 2}]]
    }
}
# the nwell band (drawn past both side edges by well_ext, so neighbours' bands merge): near a
# side edge (within half the nwell spacing) the nwell must be exactly this band
puts [format "band nwell 64 20 %.3f %.3f %.3f %s %s" [dict get $T nwell_y0] [dict get $T nwell_y1] \
    [dict get $T well_ext] [half nwell_space] [octim::rules::name nwell_space]]
