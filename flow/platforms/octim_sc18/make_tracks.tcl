# Routing tracks for octim_sc18 rows (ORFS MAKE_TRACKS): li1/met1/met2 from template/template.tcl
# (the one source; checks/template_check.tcl compares them with ORFS sky130hd), met3..met5 from
# the kit metal stack as ORFS sky130hd lays them (same tech LEF).
source $::env(OCTIM_ROOT)/template/template.tcl
dict for {layer t} [dict get [octim_template] tracks] {
    make_tracks $layer -x_offset [dict get $t x_offset] -x_pitch [dict get $t x_pitch] \
        -y_offset [dict get $t y_offset] -y_pitch [dict get $t y_pitch]
}
foreach {layer off pitch} {met3 0.34 0.68 met4 0.46 0.92 met5 1.70 3.40} {
    make_tracks $layer -x_offset $off -x_pitch $pitch -y_offset $off -y_pitch $pitch
}
