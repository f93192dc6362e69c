# ORFS TAPCELL_TCL for octim_sc18: our tap cell at the template's pitch (flow/platform/tapcell.tcl,
# one source for both flows; the pitch keeps every diffusion within LU.2/LU.3 of a tap).
source $::env(OCTIM_ROOT)/template/template.tcl
source $::env(OCTIM_ROOT)/flow/platform/tapcell.tcl
