# Power grid for the octim_sc18 template: met1 followpins as wide as the template's rails, met4
# straps joining them. Defines the grid only: the caller runs pdngen (flow/run.tcl; ORFS's pdn step
# through flow/platforms/octim_sc18/pdn.tcl).
# (octim_template must be loaded first)
set t [octim_template]
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width [dict get $t rail_w] -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 20.0 -offset 5.0
add_pdn_connect -grid grid -layers {met1 met4}

