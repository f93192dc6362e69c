# Magic batch mutant: copy a PCell case layout, add an li1 sliver one li1 space minus 0.07 um left
# of its S strap (below rule li.3), write the damaged GDS and Magic's full DRC count.
# env: OCTIM_ROOT, OCTIM_MAG (source .mag, read only), OCTIM_OUT (mutant folder)
set root $::env(OCTIM_ROOT)
source $root/pcells/pcells.tcl
source $root/pcells/magic_util.tcl
set src $::env(OCTIM_MAG)
set cell [mutant_copy $src $::env(OCTIM_OUT)]
# the source strap of the first column spans x -85..85 nm; the sliver sits one li1 space minus 70 nm away
set gap [expr {[octim::pc::r li_space] - 70}]
octim::pc::rect locali [expr {-85 - $gap - [octim::pc::r li_w]}] 0 [expr {-85 - $gap}] 400
save $cell
write_drc $cell [drc_full_count]
gds write $cell.gds
quit -noprompt
