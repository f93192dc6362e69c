# Magic batch: copy a kit cell's .mag into build/kit/<cell>/ (the kit folder is only read) and
# extract it exactly as our cells are (extract_pex: the C-only <cell>_c.spice and the R+C
# <cell>_pex.spice the benches read).
# env: OCTIM_ROOT, OCTIM_KITCELL, OCTIM_OUT
source $::env(OCTIM_ROOT)/pcells/magic_util.tcl
set cell $::env(OCTIM_KITCELL)
set out $::env(OCTIM_OUT)
file mkdir $out
file copy -force $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag $out/$cell.mag
cd $out
load $cell
extract_pex $cell
quit -noprompt
