# Wire RC for placement/CTS/global-route estimates (ORFS SET_RC_TCL). The metal stack is the kit's
# (same tech LEF as sky130hd), so the per-layer values are ORFS sky130hd's correlated ones, read
# from that file rather than copied: one source.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
