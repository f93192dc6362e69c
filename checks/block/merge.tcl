# Magic batch: the routed block from its DEF with our cells' layouts (build/cells/*/<c>.mag) and
# the kit's tech LEF vias; writes the merged GDS, Magic's full DRC count and the extracted netlist.
# env: OCTIM_ROOT, OCTIM_OUT (block folder), OCTIM_DESIGN, OCTIM_CELLS
source $::env(OCTIM_ROOT)/pcells/magic_util.tcl
set out $::env(OCTIM_OUT); set d $::env(OCTIM_DESIGN)
foreach c $::env(OCTIM_CELLS) { addpath $::env(OCTIM_ROOT)/build/cells/$c }
cd $out
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# no routed DEF (OpenROAD failed) or no cell in it: no drc_magic.txt, so the DRC result is
# "FAIL magic_drc block/<d>: no layout" (an empty merge must not pass)
if {![file exists $d.def]} { puts "merge: no $out/$d.def"; quit -noprompt }
def read $d.def
load $d
if {![llength [cellname list children $d]]} { puts "merge: $d.def placed no cell"; quit -noprompt }
save $d
gds write $d.gds
# DRC on the flattened block and its LVS netlist (pcells/magic_util.tcl); that netlist needs devices
# and connectivity only, so the extraction computes no capacitance, coupling or resistance (clkgrid:
# 162 of Magic's 214 CPU s went there, for the same netlist)
foreach k {capacitance coupling resistance adjust} { extract no $k }
block_drc_extract $d
quit -noprompt
