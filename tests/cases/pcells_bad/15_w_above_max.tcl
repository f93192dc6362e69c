# W 1000 um per finger: above the bound in pcells/rules.tcl
dict create call {octim::pc::fet {flavour pfet_01v8 W 1000 L 0.15}} param W rule W_max
