# octim_sc18 template: the one source of the row geometry, tracks, rails and tap policy.
# Source it (tclsh, magic, openroad) and read the dict with [octim_template].
# All lengths in um. Values that come from the kit carry the kit rule or file they match.

proc octim_template {} {
    # pitch of the horizontal met1 tracks (kit tech LEF / ORFS make_tracks.tcl: met1 Y pitch 0.34)
    set pitch 0.34
    set ntracks 18
    set height [expr {$ntracks * $pitch}]      ;# 6.12
    set site_w 0.46                             ;# li1 X pitch of the kit tracks
    set rail_w 0.48                             ;# met1 VPWR/VGND rail width, centred on the cell edge
    # latch-up: Magic full DRC "N-diff distance to P-tap must be < 15.0um (LU.2)", same for LU.3
    set lu_dist 15.0
    # tap cell width in sites (two: its taps keep diff/tap.3 to any neighbour's diffusion) and the largest pitch between tap cells (centre to centre) such that
    # no diffusion is farther than lu_dist from a tap: half the gap must stay below lu_dist, with one
    # site of margin; rounded down to whole sites.
    set tap_sites 2
    set tap_gap_max [expr {2.0 * $lu_dist - 2.0 * $site_w}]
    set tap_pitch_sites [expr {int(floor(($tap_gap_max + $tap_sites * $site_w) / $site_w + 1e-9))}]
    set tap_pitch [expr {round($tap_pitch_sites * $site_w * 1000) / 1000.0}]
    # diffusion zones (bottom..top of nmos / pmos diffusion): the nmos top and pmos bottom lie
    # 0.615 um apart so that an nfet's top gate bar and a pfet's bottom gate bar coincide (one shared
    # poly contact bar, licon.14 and licon.9 kept); the outer limits keep the source li1 bars
    # (0.38 um beyond the diffusion) one half li1 space inside the cell edge. The shared gate bar
    # then sits at y 2.805..2.975, centred on the met1 track at 2.89, so a router lands an mcon on
    # an input pin from a track.
    # nwell: from the split line to 0.19 past the top edge (the mirrored row's nwell abuts it)
    set nwell_y0 2.975
    dict create \
        lib            octim_sc18 \
        site           octim_sc18_site \
        site_w         $site_w \
        height         $height \
        ntracks        $ntracks \
        tracks {
            li1  {x_offset 0.23 x_pitch 0.46 y_offset 0.17 y_pitch 0.34}
            met1 {x_offset 0.17 x_pitch 0.34 y_offset 0.17 y_pitch 0.34}
            met2 {x_offset 0.23 x_pitch 0.46 y_offset 0.23 y_pitch 0.46}
        } \
        rail_w         $rail_w \
        rail_layer     met1 \
        rails          [list VGND [list 0.0 $rail_w] VPWR [list $height $rail_w]] \
        nwell_y0       $nwell_y0 \
        nwell_y1       [expr {$height + 0.19}] \
        well_ext       0.19 \
        nmos_zone      [list 0.47 2.595] \
        pmos_zone      [list 3.21 5.65] \
        pin_layer      li1 \
        pin_grid       [list 0.23 0.46 0.17 0.34] \
        lu_rule        {LU.2 LU.3} \
        lu_dist        $lu_dist \
        tap_policy     {cells carry no taps; tap cell octim_sc18__tap_1 ties nwell to VPWR and substrate to VGND} \
        tap_cell       octim_sc18__tap_1 \
        tap_sites      $tap_sites \
        tap_pitch_sites $tap_pitch_sites \
        tap_pitch      $tap_pitch
}

# write the template's SITE as a LEF fragment (the tech LEF itself is the kit's)
proc octim_template_lef {fname} {
    set t [octim_template]
    set f [open $fname w]
    puts $f "# generated from template/template.tcl; do not edit"
    puts $f "VERSION 5.7 ;"
    puts $f "BUSBITCHARS \"\[\]\" ;"
    puts $f "DIVIDERCHAR \"/\" ;"
    puts $f "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n"
    puts $f "SITE [dict get $t site]"
    puts $f "  CLASS CORE ;"
    puts $f "  SYMMETRY Y ;"
    puts $f [format "  SIZE %.3f BY %.3f ;" [dict get $t site_w] [dict get $t height]]
    puts $f "END [dict get $t site]\n\nEND LIBRARY"
    close $f
}

if {[info exists argv0] && [file tail $argv0] eq "template.tcl" && [llength $argv] == 1} {
    octim_template_lef [lindex $argv 0]
}
