# Magic batch on the GDS that ORFS wrote for gcd on our platform (6_final.gds: def2stream's merge of
# the routed DEF with our cells' GDS): Magic's full DRC on the flattened layout, and the
# hierarchical extraction for netgen LVS (checks/block/lvs.sh reads <out>/gcd_layout.spice).
# env: OCTIM_ROOT, OCTIM_OUT (folder for the results), OCTIM_GDS, OCTIM_DESIGN
source $::env(OCTIM_ROOT)/pcells/magic_util.tcl
set out $::env(OCTIM_OUT); set d $::env(OCTIM_DESIGN)
cd $out
gds readonly true
gds read $::env(OCTIM_GDS)
load $d
# DRC on the flattened block and its LVS netlist (pcells/magic_util.tcl); that netlist needs devices
# and connectivity only, so the extraction computes no capacitance, coupling or resistance (clkgrid:
# 162 of Magic's 214 CPU s went there, for the same netlist)
foreach k {capacitance coupling resistance adjust} { extract no $k }
block_drc_extract $d
quit -noprompt
