# ORFS PDN_TCL for octim_sc18 (ORFS runs pdngen after it): the same grid as the plain flow
# (flow/platform/pdn.tcl: met1
# followpins as wide as the template's rails, met4 straps), one source for both flows.
source $::env(OCTIM_ROOT)/template/template.tcl
source $::env(OCTIM_ROOT)/flow/platform/pdn.tcl
