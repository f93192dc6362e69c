# L 100 um: above the bound in pcells/rules.tcl
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 100}} param L rule L_max
