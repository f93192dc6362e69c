# nf 200: beyond the bound in pcells/rules.tcl (it drew 201 LU.2 errors before the bound)
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nf 200}} param nf rule nf_max
