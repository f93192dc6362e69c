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
# DRC on the flattened block (as checks/block/merge.tcl: router vias over a cell's own contacts
# are one shape in the mask data)
flatten ${d}_flat
load ${d}_flat
write_drc ${d}_flat [drc_full_count]
load $d
extract path .
extract unique notopports
extract all
ext2spice lvs
ext2spice -o ${d}_layout.spice
quit -noprompt
