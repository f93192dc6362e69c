# Magic batch mutant: remove, in a copy of a built cell, the mcons in the channel between the
# diffusion rows (in a clock buffer: the only contact joining stage 1's output to stage 2's gate),
# then extract for LVS. env: OCTIM_ROOT, OCTIM_MAG, OCTIM_OUT
set root $::env(OCTIM_ROOT)
source $root/template/template.tcl
source $root/pcells/magic_util.tcl
set src $::env(OCTIM_MAG)
set cell [mutant_copy $src $::env(OCTIM_OUT)]
set t [octim_template]
# the channel: between the nmos zone top and the pmos zone bottom
set y0 [lindex [dict get $t nmos_zone] 1]; set y1 [lindex [dict get $t pmos_zone] 0]
box values 0um ${y0}um 100um ${y1}um
erase mcon
save $cell
extract_lvs $cell
quit -noprompt
