# Tap cells of the octim_sc18 template: our tap cell at the template's pitch (sourced by flow/run.tcl)
set t [octim_template]
tapcell -distance [expr {[dict get $t tap_pitch] / 2.0}] -tapcell_master [dict get $t tap_cell]
